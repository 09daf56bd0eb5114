sasir_tune from power-up at one coarse code, with the followers and the core as its load
.include $ROOT/spice/sasir_opamp.spice
.include $ROOT/spice/sasir_loopamp.spice
.include $ROOT/spice/sasir_scres.spice
.include $ROOT/spice/sasir_lock.spice
.include $ROOT/spice/sasir_tune.spice
.include $ROOT/spice/sasir_bias.spice
.include $ROOT/spice/sasir_follower.spice
.include $ROOT/spice/sasir_ppf.spice

.param code=2

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
xbias vdd 0 en vbn vbp sasir_bias

* INPUT FOLLOWERS
vin cm 0 pwl(0 0 1u 0.75)
rsip cm inp 2k
xfip vdd 0 inp fip vbn sasir_follower
xfqp vdd 0 inp fqp vbn sasir_follower
xfin vdd 0 inp fin vbn sasir_follower
xfqn vdd 0 inp fqn vbn sasir_follower

* CORE ON THE GATE BUSES
xppf fip fqp fin fqn oip oqp oin oqn g0 g1 g2 g3 0 sasir_ppf

* CLOCK PHASES AND CODE
vphi1 phi1 0 pulse(0 {vdd} 1.0625u 0.2n 0.2n 31.05n 125n)
vphi2 phi2 0 pulse(0 {vdd} 1.125u 0.2n 0.2n 31.05n 125n)
ve1 e1 0 pwl(0 0 1u {code >= 1 ? vdd : 0})
ve2 e2 0 pwl(0 0 1u {code >= 2 ? vdd : 0})
ve3 e3 0 pwl(0 0 1u {code >= 3 ? vdd : 0})

xtune vdd 0 fip fqp fin fqn g0 g1 g2 g3 vtune s phi1 phi2 e1 e2 e3 clkok more less vbn vbp sasir_tune

.options method=trap reltol=1e-3
.control
set num_threads=1
save v(xtune.a) v(xtune.m) v(s) v(vtune) v(e3) v(vdd) @n.xtune.xmia.nsg13_lv_pmos[ids]
tran 1n 13u 0 2n
let csc = @c.xtune.xsc.xcsc.c1[capacitance]

* CODE-3 UNIT
* At code 3 the unit switched beside C_sc is part of the switched capacitance.
let last = length(v(e3)) - 1
if v(e3)[last] > v(vdd)[last] / 2
  let csc = csc + @c.xtune.xsc.xcu.c1[capacitance]
end
let drop = v(xtune.a) - v(xtune.m)
let i0 = @n.xtune.xmia.nsg13_lv_pmos[ids]

* SETTLED VALUES
* sasir.modelbench moves the run and these windows together for a longer run.
* The last microsecond is compared with the one before it, so that a loop
* still moving is seen by the bench.
meas tran drop_early avg drop from=11u to=12u
meas tran i0_early avg i0 from=11u to=12u
meas tran drop_v avg drop from=12u to=13u
meas tran i0_a avg i0 from=12u to=13u
meas tran vtune_v avg v(vtune) from=12u to=13u
meas tran s_v avg v(s) from=12u to=13u
let fcr = 8e6*csc*drop_v/i0_a
let drift_pct = 100*((drop_v/i0_a)/(drop_early/i0_early) - 1)
echo "fcr = $&fcr"
echo "drift_pct = $&drift_pct"
echo "drop_v = $&drop_v"
echo "vtune_v = $&vtune_v"
echo "s_v = $&s_v"
.endc
.end
