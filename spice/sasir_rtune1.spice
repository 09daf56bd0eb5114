.subckt sasir_rtune1 a b g0 g1 g2 g3 vss
* Every triode finger is 0.17u by 4u, because the kit's corners move narrow and wide devices apart
* and only identical fingers keep R1, R2 and R3 in one ratio. Stages differ in fingers and stacking.
* TRIODE UNITS, 3 FINGERS A UNIT, 2 IN SERIES
xm00 a g0 t01 vss sg13_lv_nmos w=0.51u l=4u ng=3 as=0.1224p ad=0.1224p ps=2.12u pd=2.12u  ; 1 unit, 0.17u fingers as in every stage
xm01 t01 g0 b vss sg13_lv_nmos w=0.51u l=4u ng=3 as=0.1224p ad=0.1224p ps=2.12u pd=2.12u  ; 1 unit, 0.17u fingers as in every stage
xm10 a g1 t11 vss sg13_lv_nmos w=0.51u l=4u ng=3 as=0.1224p ad=0.1224p ps=2.12u pd=2.12u  ; 1 unit, 0.17u fingers as in every stage
xm11 t11 g1 b vss sg13_lv_nmos w=0.51u l=4u ng=3 as=0.1224p ad=0.1224p ps=2.12u pd=2.12u  ; 1 unit, 0.17u fingers as in every stage
xm20 a g2 t21 vss sg13_lv_nmos w=1.02u l=4u ng=6 as=0.2448p ad=0.1938p ps=4.24u pd=3.3u  ; 2 units, 0.17u fingers as in every stage
xm21 t21 g2 b vss sg13_lv_nmos w=1.02u l=4u ng=6 as=0.2448p ad=0.1938p ps=4.24u pd=3.3u  ; 2 units, 0.17u fingers as in every stage
xm30 a g3 t31 vss sg13_lv_nmos w=2.04u l=4u ng=12 as=0.4386p ad=0.3876p ps=7.54u pd=6.6u  ; 4 units, 0.17u fingers as in every stage
xm31 t31 g3 b vss sg13_lv_nmos w=2.04u l=4u ng=12 as=0.4386p ad=0.3876p ps=7.54u pd=6.6u  ; 4 units, 0.17u fingers as in every stage
* RPPD STRING, 8 SEGMENTS IN SERIES
* Every segment is listed as drawn, because LVS adds series lengths and compares
* within 1%, and one merged device with the joints' contacts came out 1.02% long.
* The shorted dummies at the string's ends are left out.
xr1 a s1 vss rppd w=2u l=22.94u  ; 3.0 kohm each, 24 kohm in all, 1.5 times the tuned target
xr2 s1 s2 vss rppd w=2u l=22.94u
xr3 s2 s3 vss rppd w=2u l=22.94u
xr4 s3 s4 vss rppd w=2u l=22.94u
xr5 s4 s5 vss rppd w=2u l=22.94u
xr6 s5 s6 vss rppd w=2u l=22.94u
xr7 s6 s7 vss rppd w=2u l=22.94u
xr8 s7 b vss rppd w=2u l=22.94u
.ends sasir_rtune1
