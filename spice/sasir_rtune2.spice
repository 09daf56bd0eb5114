.subckt sasir_rtune2 a b g0 g1 g2 g3 vss
* Every triode finger is 0.17u by 4u, because the kit's corners move narrow and wide devices apart
* and only identical fingers keep R1, R2 and R3 in one ratio. Stages differ in fingers and stacking.
* TRIODE UNITS, 1 FINGER A UNIT
xm00 a g0 b vss sg13_lv_nmos w=0.17u l=4u ng=1 as=0.0578p ad=0.0578p ps=1.02u pd=1.02u  ; 1 unit, 0.17u fingers as in every stage
xm10 a g1 b vss sg13_lv_nmos w=0.17u l=4u ng=1 as=0.0578p ad=0.0578p ps=1.02u pd=1.02u  ; 1 unit, 0.17u fingers as in every stage
xm20 a g2 b vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u  ; 2 units, 0.17u fingers as in every stage
xm30 a g3 b vss sg13_lv_nmos w=0.68u l=4u ng=4 as=0.1802p ad=0.1292p ps=3.14u pd=2.2u  ; 4 units, 0.17u fingers as in every stage
* RPPD STRING, 12 SEGMENTS IN SERIES
* Every segment is listed as drawn, because LVS adds series lengths and compares
* within 1%, and one merged device with the joints' contacts came out 1.02% long.
* The shorted dummies at the string's ends are left out.
xr1 a s1 vss rppd w=2u l=22.94u  ; 3.0 kohm each, 36 kohm in all, 1.5 times the tuned target
xr2 s1 s2 vss rppd w=2u l=22.94u
xr3 s2 s3 vss rppd w=2u l=22.94u
xr4 s3 s4 vss rppd w=2u l=22.94u
xr5 s4 s5 vss rppd w=2u l=22.94u
xr6 s5 s6 vss rppd w=2u l=22.94u
xr7 s6 s7 vss rppd w=2u l=22.94u
xr8 s7 s8 vss rppd w=2u l=22.94u
xr9 s8 s9 vss rppd w=2u l=22.94u
xr10 s9 s10 vss rppd w=2u l=22.94u
xr11 s10 s11 vss rppd w=2u l=22.94u
xr12 s11 b vss rppd w=2u l=22.94u
.ends sasir_rtune2
