.subckt sasir_lock vdd vss a h vbn vbp more less
* A ABOVE H
* The pair is 15 : 13 fingers in weak inversion, so it trips with A about
* 6 mV above H (n U_T ln(15/13)) and calls for more conductance there. The
* loads are long and strongly inverted, so their mismatch reaches the input
* at a third of its size.
xm1 tailm vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm2 loadm a tailm tailm sg13_lv_pmos w=60u l=2u ng=15 as=12p ad=12p ps=70u pd=70u ; 15 fingers, 120 um2
xm3 firstm h tailm tailm sg13_lv_pmos w=52u l=2u ng=13 as=10.48p ad=10.48p ps=61.24u pd=61.24u ; 13 fingers, 6 mV built in
xm4 loadm loadm vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 64 um2, low gm against the pair
xm5 firstm loadm vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 64 um2, low gm against the pair
xm6 secondm firstm vss vss sg13_lv_nmos w=8u l=16u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice xm5 for 5 uA at balance
xm7 secondm vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm8 more secondm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives an adc_bridge input
xm9 more secondm vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives an adc_bridge input

* A BELOW H
xm11 taill vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm12 loadl h taill taill sg13_lv_pmos w=60u l=2u ng=15 as=12p ad=12p ps=70u pd=70u ; 15 fingers, 120 um2
xm13 firstl a taill taill sg13_lv_pmos w=52u l=2u ng=13 as=10.48p ad=10.48p ps=61.24u pd=61.24u ; 13 fingers, 6 mV built in
xm14 loadl loadl vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 64 um2, low gm against the pair
xm15 firstl loadl vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 64 um2, low gm against the pair
xm16 secondl firstl vss vss sg13_lv_nmos w=8u l=16u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice xm15 for 5 uA at balance
xm17 secondl vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm18 less secondl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives an adc_bridge input
xm19 less secondl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives an adc_bridge input
.ends
