SASIR image rejection from power-up, whole IP on transistors
.include $ROOT/bench/fixture/rails.spice
.include $ROOT/bench/fixture/clock.spice
.include $ROOT/bench/fixture/aggressor.spice
.include $ROOT/bench/fixture/quadrature.spice
.include $ROOT/spice/sasir_ppf.spice
.include $ROOT/spice/sasir_scres.spice
.include $ROOT/spice/sasir_tune.spice
.include $ROOT/spice/sasir_ctrl.spice
.include $ROOT/spice/sasir_top.spice

.param ripple=0 clock_stop=1 clock_restart=1
.include $ROOT/bench/fixture/whole_ip.spice

* Tones of 10 mV on every pin, wanted sequence until 56 us, image after
xsource in_ip in_qp in_in in_qn sasir_quadrature vcm=0.75 amp=10m swap=56u

.options method=trap reltol=1e-3
.control
save v(out_p) v(out_n) v(in_ip) v(in_in)
set xtrtol=7
tran 1n 62u 0 2n
set wr_singlescale
set wr_vecnames
let output = v(out_p) - v(out_n)
let inputs = v(in_ip) - v(in_in)
wrdata irr.dat output inputs
.endc
.end
