.subckt sasir_lock vdd vss a h vbn vbp more less
* A ABOVE H
* The pair is 12 : 11 fingers in weak inversion, so it trips with A about
* 3 mV above H (n U_T ln(12/11)) and calls for more conductance there.
xm1 tailm vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm2 loadm a tailm tailm sg13_lv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; 12 fingers, 48 um2
xm3 firstm h tailm tailm sg13_lv_pmos w=22u l=2u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u ; 11 fingers, 3 mV built in
xm4 loadm loadm vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA near 0.35 V
xm5 firstm loadm vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA near 0.35 V
xm6 secondm firstm vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice xm5 for 5 uA at balance
xm7 secondm vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm8 more secondm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives an adc_bridge input
xm9 more secondm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives an adc_bridge input

* A BELOW H
xm11 taill vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm12 loadl h taill taill sg13_lv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u ; 12 fingers, 48 um2
xm13 firstl a taill taill sg13_lv_pmos w=22u l=2u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u ; 11 fingers, 3 mV built in
xm14 loadl loadl vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA near 0.35 V
xm15 firstl loadl vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA near 0.35 V
xm16 secondl firstl vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice xm15 for 5 uA at balance
xm17 secondl vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm18 less secondl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives an adc_bridge input
xm19 less secondl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives an adc_bridge input
.ends
