SASIR supply rejection, 20 mV at 2.2 MHz on the supply pins, aggressor running
.include $ROOT/bench/fixture/rails.spice
.include $ROOT/bench/fixture/clock.spice
.include $ROOT/bench/fixture/aggressor.spice
.include $ROOT/bench/fixture/quadrature.spice
.include $ROOT/spice/sasir_ppf.spice
.include $ROOT/spice/sasir_scres.spice
.include $ROOT/spice/sasir_tune.spice
.include $ROOT/spice/sasir_ctrl.spice
.include $ROOT/spice/sasir_top.spice

.param ripple=20m clock_stop=1 clock_restart=1
.include $ROOT/bench/fixture/whole_ip.spice
xsource in_ip in_qp in_in in_qn sasir_quiet vcm=0.75

.options method=trap reltol=1e-3
.control
save v(out_p) v(out_n) v(vdd) v(vss)
set xtrtol=7
tran 1n 60u 0 2n
set wr_singlescale
set wr_vecnames
let output = v(out_p) - v(out_n)
let supply = v(vdd) - v(vss)
wrdata psrr.dat output supply
.endc
.end
