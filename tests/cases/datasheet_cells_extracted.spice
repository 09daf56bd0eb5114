* The cells of bench irr
* sasir_ppf, extracted by the project
.subckt sasir_ppf ip qp in qn oip oqp oin oqn g0 g1 g2 g3 vss
X0 ip net_1 vss rppd l=22.94u w=2u
X1 net_1 g2 s1ip vss sg13_lv_nmos w=1.02e-06 l=4u ng=6
X2 s1ip qp cap_cmim w=55.355u l=55.355u
Cw1 net_1 vss 1.2e-15
.ends sasir_ppf

* sasir_follower
.subckt sasir_follower vdd vss in out vbn
xm1 vdd in out vss sg13_lv_nmos w=20u l=0.5u ng=4
.ends sasir_follower
