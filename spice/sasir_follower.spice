.subckt sasir_follower vdd vss in out vbn
* FOLLOWER
xm1 vdd in out vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; out near 0.35 V at 100 uA, typical

* SINK
xm2 out vbn vss vss sg13_lv_nmos w=40u l=2u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; 20 units of 5 uA
.ends
