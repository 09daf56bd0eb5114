.subckt sasir_rtune3 a b g0 g1 g2 g3 vss
* Every triode finger is 0.17u by 4u, because the kit's corners move narrow and wide devices apart
* and only identical fingers keep R1, R2 and R3 in one ratio. Stages differ in fingers and stacking.
* TRIODE UNITS, 2 FINGERS A UNIT, 3 IN SERIES
xm00 a g0 t01 vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u  ; 1 unit, 0.17u fingers as in every stage
xm01 t01 g0 t02 vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u  ; 1 unit, 0.17u fingers as in every stage
xm02 t02 g0 b vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u  ; 1 unit, 0.17u fingers as in every stage
xm10 a g1 t11 vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u  ; 1 unit, 0.17u fingers as in every stage
xm11 t11 g1 t12 vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u  ; 1 unit, 0.17u fingers as in every stage
xm12 t12 g1 b vss sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u  ; 1 unit, 0.17u fingers as in every stage
xm20 a g2 t21 vss sg13_lv_nmos w=0.68u l=4u ng=4 as=0.1802p ad=0.1292p ps=3.14u pd=2.2u  ; 2 units, 0.17u fingers as in every stage
xm21 t21 g2 t22 vss sg13_lv_nmos w=0.68u l=4u ng=4 as=0.1802p ad=0.1292p ps=3.14u pd=2.2u  ; 2 units, 0.17u fingers as in every stage
xm22 t22 g2 b vss sg13_lv_nmos w=0.68u l=4u ng=4 as=0.1802p ad=0.1292p ps=3.14u pd=2.2u  ; 2 units, 0.17u fingers as in every stage
xm30 a g3 t31 vss sg13_lv_nmos w=1.36u l=4u ng=8 as=0.3094p ad=0.2584p ps=5.34u pd=4.4u  ; 4 units, 0.17u fingers as in every stage
xm31 t31 g3 t32 vss sg13_lv_nmos w=1.36u l=4u ng=8 as=0.3094p ad=0.2584p ps=5.34u pd=4.4u  ; 4 units, 0.17u fingers as in every stage
xm32 t32 g3 b vss sg13_lv_nmos w=1.36u l=4u ng=8 as=0.3094p ad=0.2584p ps=5.34u pd=4.4u  ; 4 units, 0.17u fingers as in every stage
* RPPD STRING
* The 18 segments of 3.0 kohm (2u by 22.94u) simulate as one device whose length
* adds 0.268u for each joint's contacts. It matches the string within 0.01% and
* loads ngspice far less. LVS merges the drawn segments in series.
xr a b vss rppd w=2u l=417.48u  ; 18 segments, 54 kohm, 1.5 times the tuned target
.ends sasir_rtune3
