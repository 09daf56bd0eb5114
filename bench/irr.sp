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
.include $ROOT/bench/fixture/schedule.spice

* WINDOWS
* The wanted window runs 4 us from the opening, the Q pair is swapped at its
* end, and the image window runs 4 us after 3 us of settling. The swap's step
* leaves a tail of 0.48 us in the output, which 2 us let into the 2 MHz image.
bswap swap 0 v = time > 1e-6 * (v(open_us) + 4) ? 1 : 0
bdone done 0 v = time > 1e-6 * (v(open_us) + 11) ? 1 : 0

* Tones of 10 mV on every pin
xsource in_ip in_qp in_in in_qn swap sasir_quadrature vcm=0.75 amp=10m

.options method=trap reltol=2e-3
.control
save v(out_p) v(out_n) v(in_ip) v(in_in) v(xdut.xtune.a) v(xdut.xtune.m) v(open_us) v(done)
set xtrtol=7
stop when v(done) > 0.5
tran 1n 50u 0 10n
rusage time
echo `sh $ROOT/bench/fixture/cputime.sh`
set wr_singlescale
set wr_vecnames
let output = v(out_p) - v(out_n)
let inputs = v(in_ip) - v(in_in)
let drop = v(xdut.xtune.a) - v(xdut.xtune.m)
let open_us = v(open_us)
wrdata irr.dat output inputs drop open_us
.endc
.end
