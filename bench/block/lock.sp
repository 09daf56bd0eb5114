sasir_lock thresholds over the input common mode, speed and clock ripple
.include $ROOT/spice/sasir_lock.spice
.include $ROOT/spice/sasir_bias.spice

* SUPPLY AND BIAS
* The lock pair has its own supply source, so its current is read apart from
* the bias.
vdd vdd 0 {vdd}
vlock vdd_lock 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vbn vbp sasir_bias

* INPUTS
* H sits at the common mode with the clock's common ripple on it, and A
* follows H with an offset and a differential ripple or step.
vcm cm 0 dc 0.4
vcmripple cm h dc 0 pulse(-5m 5m 0 62.4n 62.4n 0.1n 125n)
voffset o h dc 0
vstep r o dc 0 pwl(0 0 1u 0)
vdiff a r dc 0 pulse(0 0 0 2n 2n 60.5n 125n)

xdut vdd_lock 0 a h vbn vbp more less sasir_lock
cmore more 0 10f
cless less 0 10f

.options method=gear reltol=1e-5
.control
set num_threads=1
op
let half = v(vdd)/2
set half = "$&half"

* THRESHOLDS AT THREE COMMON MODES
set band_min = 1000
set band_max = 0
foreach level 300 400 500
  let level_v = $level/1000
  alter vcm dc = $&level_v
  dc voffset -0.02 0.02 0.02m
  meas dc more_at when v(more)=$half cross=1
  meas dc less_at when v(less)=$half cross=1
  let more_mv = 1000*more_at
  let less_mv = -1000*less_at
  let band_min = min(min(more_mv, less_mv), $band_min)
  let band_max = max(max(more_mv, less_mv), $band_max)
  set band_min = "$&band_min"
  set band_max = "$&band_max"
  echo "more_at_$level = $&more_mv"
  echo "less_at_$level = $&less_mv"
end
echo "band_min_mv = $band_min"
echo "band_max_mv = $band_max"

* TAIL HEADROOM AND CURRENT
alter vcm dc = 0.5
op
let tail_margin_mv = 1000*(abs(@n.xdut.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm1.nsg13_lv_pmos[vdss]))
let idd_ua = -1e6*i(vlock)
echo "tail_margin_mv = $&tail_margin_mv"
echo "idd_ua = $&idd_ua"

* STEPS OF 15 MV EACH WAY
alter vcm dc = 0.4
alter @vstep[pwl] = [ 0 0 2u 0 2.001u 15m 4u 15m 4.001u 0 6u 0 6.001u -15m 8u -15m 8.001u 0 ]
tran 2n 10u 0 10n
meas tran more_on when v(more)=$half rise=1
meas tran more_off when v(more)=$half fall=1
meas tran less_on when v(less)=$half rise=1
meas tran less_off when v(less)=$half fall=1
let delay_ns = 1e9*max(max(more_on - 2u, more_off - 4u), max(less_on - 6u, less_off - 8u))
echo "delay_ns = $&delay_ns"

* CLOCK RIPPLE NEAR EACH THRESHOLD
* 10 mV of common ripple and 1 mV of differential ripple at 8 MHz, with A
* held 2 mV inside the band next to each threshold in turn.
let inside = 1e-3*($band_min - 2)
set inside = "$&inside"
alter @vstep[pwl] = [ 0 0 1u 0 ]
alter @vcmripple[pulse] = [ -5m 5m 0 62.4n 62.4n 0.1n 125n ]
alter @vdiff[pulse] = [ -0.5m 0.5m 0 2n 2n 60.5n 125n ]
alter voffset dc = $inside
tran 2n 6u 0 2n
meas tran more_peak max v(more) from=2u to=6u
set more_peak = "$&more_peak"
alter voffset dc = -$inside
tran 2n 6u 0 2n
meas tran less_peak max v(less) from=2u to=6u
let ripple_trips = ($more_peak gt $half) + (less_peak gt $half)
echo "ripple_trips = $&ripple_trips"
echo `sh $ROOT/bench/fixture/cputime.sh`
.endc
.end
