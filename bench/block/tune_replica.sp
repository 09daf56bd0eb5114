sasir_tune replica at its operating drop against a zero-bias copy of R3
.include $ROOT/spice/sasir_opamp.spice
.include $ROOT/spice/sasir_loopamp.spice
.include $ROOT/spice/sasir_lock.spice
.include $ROOT/spice/sasir_tune.spice
.include $ROOT/spice/sasir_rtune3.spice
.include $ROOT/spice/sasir_follower.spice
.include $ROOT/bench/fixture/sasir_scres_avg.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT FOLLOWERS
* The real followers set the filter common mode s at each corner.
vin inp 0 0.75
xfip vdd 0 inp fip vbn sasir_follower
xfqp vdd 0 inp fqp vbn sasir_follower
xfin vdd 0 inp fin vbn sasir_follower
xfqn vdd 0 inp fqn vbn sasir_follower

* CODE 2, CLOCK STOPPED
vphi1 phi1 0 0
vphi2 phi2 0 0
ve1 e1 0 {vdd}
ve2 e2 0 {vdd}
ve3 e3 0 0

xtune vdd 0 fip fqp fin fqn g0 g1 g2 g3 vtune s phi1 phi2 e1 e2 e3 clkok more less vbn vbp sasir_tune

* ZERO-BIAS COPY OF R3
* Centred on s with 1 mV across it, on the same gate buses.
ecentre centre 0 s 0 1
vplus top centre 0.5m
vminus centre bottom 0.5m
xr3 top bottom g0 g1 g2 g3 0 sasir_rtune3

.control
set num_threads=1
op
let drop = v(xtune.a) - v(xtune.m)
let g_replica = @n.xtune.xmia.nsg13_lv_pmos[ids]/drop
* Gate leakage of the copy's triodes enters its channel and leaves by both
* ends, about 1% of the 28 nA that 1 mV drives, so the conductance is taken
* from the mean of the two end currents, where the leakage cancels.
let g_zero = (abs(i(vplus)) + abs(i(vminus)))/2/1m
let leak_pct = 100*(abs(i(vminus))/abs(i(vplus)) - 1)
let replica_error_pct = 100*(g_replica/g_zero - 1)
let drop_mv = 1000*drop
let r_replica_kohm = 1e-3/g_replica
let tap_s_mv = 1000*(v(xtune.tap) - v(s))
echo "drop_mv = $&drop_mv"
echo "vtune_v = $&v(vtune)"
echo "r_replica_kohm = $&r_replica_kohm"
echo "tap_s_mv = $&tap_s_mv"
echo "leak_pct = $&leak_pct"
echo "replica_error_pct = $&replica_error_pct"
echo `sh $ROOT/bench/fixture/cputime.sh`
.endc
.end
