* The cells of bench irr
* sasir_ppf
.subckt sasir_ppf ip qp in qn oip oqp oin oqn g0 g1 g2 g3 vss
xr1ip ip s1ip g0 g1 g2 g3 vss sasir_rtune1
xc1ipa s1ip qp cap_cmim w=55.355u l=55.355u
.ends sasir_ppf

* sasir_rtune1
.subckt sasir_rtune1 a b g0 g1 g2 g3 vss
xr a b vss rppd l=183.52u w=2u
.ends sasir_rtune1
