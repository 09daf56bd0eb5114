sasir_window thresholds from slow vtune ramps at s = 0.35 V
.include $ROOT/spice/sasir_window.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TUNE RAMP
* vtune rises from 0 to vdd - 0.08 V over 100 us and falls back, slow enough
* that both thresholds are read at DC with their hysteresis.
vs s 0 0.35
vtune vtune 0 pwl(0 0 100u {vdd-0.08} 200u 0)

xdut vdd 0 vtune s vbn vbp up dn sasir_window

* TRIODE PROBE
* One unit of the core's triode, its channel at s, gives the threshold
* voltage that the lower threshold is meant to sit 0.1 V above.
vprobe probe 0 0.8
xprobe s probe s 0 sg13_lv_nmos w=0.34u l=4u ng=2 as=0.1156p ad=0.0646p ps=2.04u pd=1.1u
cup up 0 10f
cdn dn 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save all @n.xprobe.nsg13_lv_nmos[vth]
tran 20n 200u 0 20n
meas tran vddv find v(vdd) at=1u
let half = vddv/2
* The first crossing of each output lies on the rising ramp and the second
* on the falling one, whatever their direction, so a comparator of the wrong
* polarity fails the level checks below.
meas tran up_rising when v(up)=half cross=1
meas tran up_falling when v(up)=half cross=2
meas tran dn_rising when v(dn)=half cross=1
meas tran dn_falling when v(dn)=half cross=2
let slope = (vddv-0.08)/100e-6
let up_on_v = up_rising*slope
let up_off_v = (vddv-0.08) - (up_falling-100e-6)*slope
let dn_off_v = dn_rising*slope
let dn_on_v = (vddv-0.08) - (dn_falling-100e-6)*slope
let up_below_vdd_v = vddv - up_on_v
let dn_above_s_v = dn_on_v - 0.35
let up_hyst_mv = 1000*(up_on_v-up_off_v)
let dn_hyst_mv = 1000*(dn_off_v-dn_on_v)
let vth_v = @n.xprobe.nsg13_lv_nmos[vth][0]
let dn_overdrive_v = dn_above_s_v - vth_v

* LEVELS 25 MV EACH SIDE OF EVERY CROSSING
let step_t = 0.025/slope
let t_up_above_rising = up_rising + step_t
let t_up_below_rising = up_rising - step_t
let t_up_above_falling = up_falling - step_t
let t_up_below_falling = up_falling + step_t
let t_dn_above_rising = dn_rising + step_t
let t_dn_below_rising = dn_rising - step_t
let t_dn_above_falling = dn_falling - step_t
let t_dn_below_falling = dn_falling + step_t
meas tran up_above_rising find v(up) at=$&t_up_above_rising
meas tran up_below_rising find v(up) at=$&t_up_below_rising
meas tran up_above_falling find v(up) at=$&t_up_above_falling
meas tran up_below_falling find v(up) at=$&t_up_below_falling
meas tran dn_above_rising find v(dn) at=$&t_dn_above_rising
meas tran dn_below_rising find v(dn) at=$&t_dn_below_rising
meas tran dn_above_falling find v(dn) at=$&t_dn_above_falling
meas tran dn_below_falling find v(dn) at=$&t_dn_below_falling
let up_high_above = (up_above_rising gt half) * (up_above_falling gt half)
let up_low_below = (up_below_rising gt half) + (up_below_falling gt half)
let dn_high_below = (dn_below_rising gt half) * (dn_below_falling gt half)
let dn_low_above = (dn_above_rising gt half) + (dn_above_falling gt half)
* the two bias diodes of the bench draw 10 uA
meas tran idd_avg avg i(vdd) from=0 to=200u
let idd_ua = -1e6*idd_avg - 10
echo "up_below_vdd_v = $&up_below_vdd_v"
echo "dn_above_s_v = $&dn_above_s_v"
echo "dn_overdrive_v = $&dn_overdrive_v"
echo "up_high_above = $&up_high_above"
echo "up_low_below = $&up_low_below"
echo "dn_high_below = $&dn_high_below"
echo "dn_low_above = $&dn_low_above"
echo "up_hyst_mv = $&up_hyst_mv"
echo "dn_hyst_mv = $&dn_hyst_mv"
echo "idd_ua = $&idd_ua"
echo `sh $ROOT/bench/fixture/cputime.sh`
.endc
.end
