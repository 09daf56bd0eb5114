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
.include $ROOT/bench/fixture/schedule.spice
xsource in_ip in_qp in_in in_qn sasir_quiet vcm=0.75

* WINDOW
* 5 us from the opening, 11 periods of the ripple
bdone done 0 v = time > 1e-6 * (v(open_us) + 5) ? 1 : 0

.options method=trap reltol=2e-3
.control
save v(out_p) v(out_n) v(vdd) v(vss) v(xdut.xtune.a) v(xdut.xtune.m) v(open_us) v(done)
set xtrtol=7
stop when v(done) > 0.5
tran 1n 50u 0 10n
rusage time
echo `sh $ROOT/bench/fixture/cputime.sh`
set wr_singlescale
set wr_vecnames
let output = v(out_p) - v(out_n)
let supply = v(vdd) - v(vss)
let drop = v(xdut.xtune.a) - v(xdut.xtune.m)
let open_us = v(open_us)
wrdata psrr.dat output supply drop open_us
.endc
.end
