SASIR tuning loop alone from power-up
.include $ROOT/bench/fixture/rails.spice
.include $ROOT/bench/fixture/clock.spice
.include $ROOT/bench/fixture/aggressor.spice
.include $ROOT/bench/fixture/quadrature.spice
.include $ROOT/spice/sasir_scres.spice
.include $ROOT/spice/sasir_tune.spice
.include $ROOT/spice/sasir_ctrl.spice

.param ripple=0 clock_stop=1 clock_restart=1
.include $ROOT/bench/fixture/loop_alone.spice
xsource in_ip in_qp in_in in_qn sasir_quiet vcm=0.75

.options method=trap reltol=2e-3
.control
save v(xtune.a) v(xtune.m) v(s) v(vtune) v(e1) v(e2) v(e3) v(ready) v(vdd_ip) v(vss) i(vmeter) v(xbias.ref)
set xtrtol=7
tran 1n 60u 0 10n
rusage time
echo `sh $ROOT/bench/fixture/cputime.sh`
set wr_singlescale
set wr_vecnames
let a = v(xtune.a)
let m = v(xtune.m)
let s = v(s)
let vtune = v(vtune)
let e1 = v(e1) - v(vss)
let e2 = v(e2) - v(vss)
let e3 = v(e3) - v(vss)
let ready = v(ready) - v(vss)
let vdd_pin = v(vdd_ip) - v(vss)
let idd = i(vmeter)
let vref = v(xbias.ref) - v(vss)
wrdata tuning.dat a m s vtune e1 e2 e3 ready vdd_pin idd vref
.endc
.end
