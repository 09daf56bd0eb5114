.subckt sasir_sum vdd vss ip in qp qn outp outn vbp
* I TAILS
xm1 tip vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; 12 units of 5 uA
xm2 tin vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; 12 units of 5 uA

* I PAIR
xm3 outn ip tip tip sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; tail keeps 0.3 V at 0.44 V in, 1.08 V
xm4 outp in tin tin sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; tail keeps 0.3 V at 0.44 V in, 1.08 V
xr1 tip tin vss rppd w=2u l=69.6u ; 9.1 kohm, about -4 dB a pair, path gain near -2 dB

* Q TAILS
xm5 tqp vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; 12 units of 5 uA
xm6 tqn vbp vdd vdd sg13_lv_pmos w=48u l=2u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; 12 units of 5 uA

* Q PAIR
xm7 outn qp tqp tqp sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; tail keeps 0.3 V at 0.44 V in, 1.08 V
xm8 outp qn tqn tqn sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; tail keeps 0.3 V at 0.44 V in, 1.08 V
xr2 tqp tqn vss rppd w=2u l=69.6u ; 9.1 kohm, about -4 dB a pair, path gain near -2 dB

* LOADS
xr3 outp vss vss rppd w=2u l=27.6u ; 3.6 kohm, output near 0.43 V at 120 uA
xr4 outn vss vss rppd w=2u l=27.6u ; 3.6 kohm, output near 0.43 V at 120 uA
.ends
