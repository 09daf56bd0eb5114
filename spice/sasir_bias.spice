.subckt sasir_bias vdd vss en vbn vbp
* REFERENCE
xm1 drive ref vss vss sg13_lv_nmos w=8u l=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; vgs near 0.35 V at 5 uA, flat over corners
xm2 mirror drive ref vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; low vgs leaves xm3 its headroom
xr1 ref vss vss rppd w=1u l=275u ; 71 kohm, 5 uA at typical

* MIRROR
xm3 mirror mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; quarter density for a low vsg
xm4 drive mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; copies the reference current into xm1

* COMPENSATION
xc1 drive vss cap_cmim w=36.5u l=36.5u ; 2 pF, dominant pole of the xm1 and xm2 loop

* OUTPUTS
xm5 vbn mirror vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 5 uA into the vbn diode
xm6 vbn vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nmos unit
xm7 vbp vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA into the vbp diode
xm8 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pmos unit

* START-UP
xm9 kick enb vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, well under 1 uA
xm10 kick vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; overrides xm9 once vbn is up
xm11 mirror kick vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the mirror on from zero current

* ENABLE
xm12 enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
xm13 enb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic inverter
xm14 mirror en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the node while en is low
xm15 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the node while en is low
xm16 drive enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the node while en is low
xm17 vbn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the node while en is low
xm18 kick enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the node while en is low
.ends
