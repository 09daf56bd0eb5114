sasir_tune from power-up at code 2, A2's output current moved by 30%, then a step to code 3
.include $ROOT/spice/sasir_opamp.spice
.include $ROOT/spice/sasir_loopamp.spice
.include $ROOT/spice/sasir_scres.spice
.include $ROOT/spice/sasir_lock.spice
.include $ROOT/spice/sasir_tune.spice
.include $ROOT/spice/sasir_bias.spice
.include $ROOT/spice/sasir_follower.spice
.include $ROOT/spice/sasir_rtune1.spice
.include $ROOT/spice/sasir_rtune2.spice
.include $ROOT/spice/sasir_rtune3.spice
.include $ROOT/spice/sasir_ppf.spice

* SUPPLY
vdd vdd 0 pwl(0 0 1u {vdd})

* BIAS
ven en 0 pwl(0 0 1u {vdd})
xbias vdd 0 en vbn vbp sasir_bias

* INPUT FOLLOWERS
* The real followers set the filter common mode s at each corner.
vin cm 0 pwl(0 0 1u 0.75)
rsip cm inp 2k
xfip vdd 0 inp fip vbn sasir_follower
xfqp vdd 0 inp fqp vbn sasir_follower
xfin vdd 0 inp fin vbn sasir_follower
xfqn vdd 0 inp fqn vbn sasir_follower

* FILTER CORE ON THE GATE BUSES
xppf fip fqp fin fqn oip oqp oin oqn g0 g1 g2 g3 0 sasir_ppf

* CLOCK PHASES AND CODE
vphi1 phi1 0 pulse(0 {vdd} 1.0625u 0.2n 0.2n 31.05n 125n)
vphi2 phi2 0 pulse(0 {vdd} 1.125u 0.2n 0.2n 31.05n 125n)
ve1 e1 0 pwl(0 0 1u {vdd})
ve2 e2 0 pwl(0 0 1u {vdd})
ve3 e3 0 pwl(0 0 22u 0 22.0002u {vdd})

xtune vdd 0 fip fqp fin fqn g0 g1 g2 g3 vtune s phi1 phi2 e1 e2 e3 clkok more less vbn vbp sasir_tune

* GATE RIPPLE PROBE
* Edge spikes shorter than a nanosecond are averaged over 10 ns, because the
* filter's poles cannot follow them.
rprobe g1 g1avg 10k
cprobe g1avg 0 1p

* A2 LOAD STEP
* 30% of A2's 10 uA output stage, injected straight into the loop's node m.
imove xtune.m 0 pwl(0 0 14u 0 14.1u 3u)

.options method=trap reltol=1e-3
.control
set num_threads=1
save v(xtune.a) v(xtune.m) v(xtune.h) v(xtune.b) v(xtune.tap) v(s) v(vtune) v(g0) v(g1) v(g1avg) v(clkok) v(xtune.o1)
save @n.xtune.xmia.nsg13_lv_pmos[ids]
save @n.xtune.xa1.xm6.nsg13_lv_nmos[vds] @n.xtune.xa1.xm6.nsg13_lv_nmos[vdss]
save @n.xtune.xa1.xm7.nsg13_lv_pmos[vds] @n.xtune.xa1.xm7.nsg13_lv_pmos[vdss]
save @n.xtune.xa2.xm6.nsg13_lv_nmos[vds] @n.xtune.xa2.xm6.nsg13_lv_nmos[vdss]
save @n.xtune.xa2.xm7.nsg13_lv_pmos[vds] @n.xtune.xa2.xm7.nsg13_lv_pmos[vdss]
tran 1n 32u 0 2n
let csc = @c.xtune.xsc.xcsc.c1[capacitance]
let drop = v(xtune.a) - v(xtune.m)
let i0 = @n.xtune.xmia.nsg13_lv_pmos[ids]

* CODE 2, SETTLED
meas tran drop_v avg drop from=12u to=14u
meas tran i0_a avg i0 from=12u to=14u
meas tran a_v avg v(xtune.a) from=12u to=14u
meas tran m_v avg v(xtune.m) from=12u to=14u
meas tran s_v avg v(s) from=12u to=14u
meas tran vtune_v avg v(vtune) from=12u to=14u
meas tran gate_max max v(g1avg) from=31.5u to=32u
meas tran gate_min min v(g1avg) from=31.5u to=32u
meas tran vtune_max max v(vtune) from=31.5u to=32u
meas tran vtune_min min v(vtune) from=31.5u to=32u
let fcr = 8e6*csc*drop_v/i0_a
let a1_nmos_mv = 1000*(@n.xtune.xa1.xm6.nsg13_lv_nmos[vds] - @n.xtune.xa1.xm6.nsg13_lv_nmos[vdss])
let a1_pmos_mv = 1000*(abs(@n.xtune.xa1.xm7.nsg13_lv_pmos[vds]) - abs(@n.xtune.xa1.xm7.nsg13_lv_pmos[vdss]))
let a2_nmos_mv = 1000*(@n.xtune.xa2.xm6.nsg13_lv_nmos[vds] - @n.xtune.xa2.xm6.nsg13_lv_nmos[vdss])
let a2_pmos_mv = 1000*(abs(@n.xtune.xa2.xm7.nsg13_lv_pmos[vds]) - abs(@n.xtune.xa2.xm7.nsg13_lv_pmos[vdss]))
meas tran a1_nmos_margin_mv find a1_nmos_mv at=14u
meas tran a1_pmos_margin_mv find a1_pmos_mv at=14u
meas tran a2_nmos_margin_mv find a2_nmos_mv at=14u
meas tran a2_pmos_margin_mv find a2_pmos_mv at=14u
meas tran clkok_v find v(clkok) at=14u

* A2 OUTPUT CURRENT MOVED BY 30%
meas tran drop_shift avg drop from=20u to=22u
meas tran i0_shift avg i0 from=20u to=22u
let fcr_shift = 8e6*csc*drop_shift/i0_shift
let fcr_change_pct = 100*(fcr_shift/fcr - 1)

* CODE 3, SETTLED
meas tran drop_step avg drop from=30u to=32u
meas tran i0_step avg i0 from=30u to=32u
meas tran vtune_step_v avg v(vtune) from=30u to=32u

* POLE SETTLING
* The drop carries clock ripple, so the pole error is taken from its mean
* over one clock period every 0.25 us and compared with the settled value.
* The windows run on through the settled span, so a late settling is never
* cut short at the span's start.
let settle_us = 0
let window = 0
while window < 52
  let t1 = 1u + 0.25u*window
  let t2 = t1 + 125n
  meas tran drop_w avg drop from=$&t1 to=$&t2
  meas tran i0_w avg i0 from=$&t1 to=$&t2
  if abs((drop_w/i0_w)/(drop_v/i0_a) - 1) > 0.01
    let settle_us = 1e6*t2
  end
  let window = window + 1
end
let step_settle_us = 0
let window = 0
while window < 40
  let t1 = 22u + 0.25u*window
  let t2 = t1 + 125n
  meas tran drop_w avg drop from=$&t1 to=$&t2
  meas tran i0_w avg i0 from=$&t1 to=$&t2
  if abs((drop_w/i0_w)/(drop_step/i0_step) - 1) > 0.01
    let step_settle_us = 1e6*t2 - 22
  end
  let window = window + 1
end

let a_m_mv = 1000*(a_v - m_v)
let vtune_a_v = vtune_v - a_v
let centre_mv = 1000*((a_v + m_v)/2 - s_v)
let gate_ripple_mv = 1000*(gate_max - gate_min)
let vtune_ripple_mv = 1000*(vtune_max - vtune_min)
echo "fcr = $&fcr"
echo "settle_us = $&settle_us"
echo "step_settle_us = $&step_settle_us"
echo "a_m_mv = $&a_m_mv"
echo "vtune_v = $&vtune_v"
echo "vtune_step_v = $&vtune_step_v"
echo "vtune_a_v = $&vtune_a_v"
echo "centre_mv = $&centre_mv"
echo "vtune_ripple_mv = $&vtune_ripple_mv"
echo "gate_ripple_mv = $&gate_ripple_mv"
echo "fcr_shift = $&fcr_shift"
echo "fcr_change_pct = $&fcr_change_pct"
echo `sh $ROOT/bench/fixture/cputime.sh`
.endc
.end
