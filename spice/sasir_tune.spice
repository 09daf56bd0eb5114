.subckt sasir_tune vdd vss fip fqp fin fqn g0 g1 g2 g3 vtune s phi1 phi2 e1 e2 e3 clkok more less vbn vbp
* COMMON-MODE SENSE
xrsip fip s vss rppd w=2u l=464u ; 60 kohm, light load on the follower
xrsqp fqp s vss rppd w=2u l=464u ; 60 kohm, light load on the follower
xrsin fin s vss rppd w=2u l=464u ; 60 kohm, light load on the follower
xrsqn fqn s vss rppd w=2u l=464u ; 60 kohm, light load on the follower

* REFERENCE CURRENTS
xmia a vbp ia vdd sg13_lv_pmos w=17.6u l=10u ng=2 as=5.984p ad=3.344p ps=36.56u pd=18.36u ; 2.2 uA, 2 in series, 352 um2 for 0.13% sigma
xmia2 ia vbp vdd vdd sg13_lv_pmos w=17.6u l=10u ng=2 as=5.984p ad=3.344p ps=36.56u pd=18.36u ; 2.2 uA, 2 in series, 352 um2 for 0.13% sigma
xmib b vbp ib vdd sg13_lv_pmos w=17.6u l=10u ng=2 as=5.984p ad=3.344p ps=36.56u pd=18.36u ; 2.2 uA, 2 in series, 352 um2 for 0.13% sigma
xmib2 ib vbp vdd vdd sg13_lv_pmos w=17.6u l=10u ng=2 as=5.984p ad=3.344p ps=36.56u pd=18.36u ; 2.2 uA, 2 in series, 352 um2 for 0.13% sigma

* REPLICA OF R3
xrr1 a r1 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr2 r1 r2 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr3 r2 r3 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr4 r3 r4 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr5 r4 r5 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr6 r5 r6 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr7 r6 r7 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr8 r7 r8 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr9 r8 tap vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr10 tap r10 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr11 r10 r11 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr12 r11 r12 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr13 r12 r13 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr14 r13 r14 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr15 r14 r15 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr16 r15 r16 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr17 r16 r17 vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xrr18 r17 m vss rppd w=2u l=22.94u ; 3.0 kohm unit, as in R3
xmt00 a g0 t01 vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u ; 1 unit, as in R3
xmt01 t01 g0 t02 vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u ; 1 unit, as in R3
xmt02 t02 g0 m vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u ; 1 unit, as in R3
xmt10 a g1 t11 vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u ; 1 unit, as in R3
xmt11 t11 g1 t12 vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u ; 1 unit, as in R3
xmt12 t12 g1 m vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u ; 1 unit, as in R3
xmt20 a g2 t21 vss sg13_lv_nmos w=0.68u l=4u ng=4 as=0.1802p ad=0.1292p ps=3.14u pd=2.2u ; 2 units, as in R3
xmt21 t21 g2 t22 vss sg13_lv_nmos w=0.68u l=4u ng=4 as=0.1802p ad=0.1292p ps=3.14u pd=2.2u ; 2 units, as in R3
xmt22 t22 g2 m vss sg13_lv_nmos w=0.68u l=4u ng=4 as=0.1802p ad=0.1292p ps=3.14u pd=2.2u ; 2 units, as in R3
xmt30 a g3 t31 vss sg13_lv_nmos w=1.36u l=4u ng=8 as=0.3094p ad=0.2584p ps=5.34u pd=4.4u ; 4 units, as in R3
xmt31 t31 g3 t32 vss sg13_lv_nmos w=1.36u l=4u ng=8 as=0.3094p ad=0.2584p ps=5.34u pd=4.4u ; 4 units, as in R3
xmt32 t32 g3 m vss sg13_lv_nmos w=1.36u l=4u ng=8 as=0.3094p ad=0.2584p ps=5.34u pd=4.4u ; 4 units, as in R3

* REFERENCE AMPLIFIER
xa2 vdd vss s tap m vbp vbn sasir_opamp

* SWITCHED-CAPACITOR RESISTOR
xsc vdd vss b m h phi1 phi2 clkok vbn vbp e3 sasir_scres

* LOOP AMPLIFIER AND GATE FILTER
xa1 vdd vss a h o1 vbp e1b e2b e3b sasir_loopamp
xrf o1 vtune vss rppd w=2u l=65u ; 8.4 kohm, pole above 1.1 MHz with the bus load
xcf vtune vss cap_cmim w=81.6u l=81.6u ; 10 pF, dominates the bus load
xrg vtune g0 vss rppd w=2u l=2u ; links the g0 bus to vtune

* LOCK PAIR
xlock vdd vss a h vbn vbp more less sasir_lock

* GATE-BUS SWITCHES
xmei1 e1b e1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmep1 e1b e1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; balanced edges
xmgn1 g1 e1 vtune vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; no DC current, small
xmgp1 g1 e1b vtune vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; passes vtune near vdd
xmgd1 g1 e1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the unused bus at vss
xmei2 e2b e2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmep2 e2b e2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; balanced edges
xmgn2 g2 e2 vtune vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; no DC current, small
xmgp2 g2 e2b vtune vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; passes vtune near vdd
xmgd2 g2 e2b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the unused bus at vss
xmei3 e3b e3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmep3 e3b e3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; balanced edges
xmgn3 g3 e3 vtune vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; no DC current, small
xmgp3 g3 e3b vtune vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; passes vtune near vdd
xmgd3 g3 e3b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the unused bus at vss
.ends
