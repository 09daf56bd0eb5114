.subckt sasir_opamp vdd vss inp inn out vbp vbn
* TAIL
xm5 tail vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half unit, 2.5 uA sets the loop crossover

* INPUT PAIR
xm1 d1 inn tail tail sg13_lv_pmos w=200u l=5u ng=25 as=39.2p ad=39.2p ps=217.8u pd=217.8u ; 1000 um2 for 0.1 mV sigma
xm2 x inp tail tail sg13_lv_pmos w=200u l=5u ng=25 as=39.2p ad=39.2p ps=217.8u pd=217.8u ; 1000 um2 for 0.1 mV sigma

* MIRROR LOAD
* The top device of each stack is narrower, so it stays saturated at 125 C.
xm3a d1 d1 n31 vss sg13_lv_nmos w=30u l=10u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; narrow top keeps its margin
xm3b n31 d1 n32 vss sg13_lv_nmos w=40u l=10u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 400 um2 each, sets the offset
xm3c n32 d1 vss vss sg13_lv_nmos w=40u l=10u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 400 um2 each, sets the offset
xm4a x d1 n41 vss sg13_lv_nmos w=30u l=10u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; narrow top keeps its margin
xm4b n41 d1 n42 vss sg13_lv_nmos w=40u l=10u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 400 um2 each, sets the offset
xm4c n42 d1 vss vss sg13_lv_nmos w=40u l=10u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 400 um2 each, sets the offset

* LOW-DENSITY BIAS
xm8 vbl vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one 5 uA unit
xm9 vbl vbl vdd vdd sg13_lv_pmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 1/8 of unit density

* OUTPUT STAGE
xm6 out x vss vss sg13_lv_nmos w=72u l=10u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u ; L as the load, offset near zero at 0.8 V out
xm7 out vbl vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 10 uA, vdsat near 0.08 V

* COMPENSATION
xrz x c vss rppd w=2u l=230u ; 30 kohm, left-half-plane zero near 0.6 MHz for A2's margin
xcc c out cap_cmim w=80u l=80u ; 9.6 pF for 0.4 MHz unity gain
.ends
