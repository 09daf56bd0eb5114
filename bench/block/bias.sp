sasir_bias from a 1 us supply ramp, then disabled
.include $ROOT/spice/sasir_bias.spice

* SUPPLY AND ENABLE
* The dc values serve the loop's ac runs, which sasir.biasloop makes from
* this netlist with a Tian probe at the gate of xm2.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven en 0 dc {vdd} pwl(0 0 1u {vdd} 20u {vdd} 20.1u 0)

xdut vdd 0 en vbn vbp sasir_bias

* MIRROR LOADS
* Gate capacitance of every block's mirrors, estimated.
cvbn vbn 0 3p
cvbp vbp vdd 4p
vn nd 0 0.4
xn nd vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vp pd 0 0.6
xp pd vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REFERENCE RESISTOR COPY
vr rtop 0 0.35
xr rtop 0 0 rppd w=1u l=275u

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 10n 30u 0 10n
let ref_ohm = 0.35/(-i(vr))
let iref = v(xdut.ref)/ref_ohm
let iref_ua = 1e6*iref
meas tran iref_final find iref at=19u
let error = abs(iref/iref_final-1)
meas tran bias_start_us when error=0.05 from=0 to=19u cross=last
let bias_start_us = 1e6*bias_start_us
meas tran iref_max max iref from=3u to=19u
meas tran iref_min min iref from=3u to=19u
meas tran ref_kohm find ref_ohm at=19u
meas tran nmos_unit_ua find i(vn) at=19u
meas tran pmos_unit_ua find i(vp) at=19u
meas tran idd_on_ua find i(vdd) at=19u
meas tran idd_off_ua find i(vdd) at=29u
meas tran vbn_off find v(vbn) at=29u
meas tran vbp_off find v(vbp) at=29u
let iref_final_ua = 1e6*iref_final
let ref_kohm = 1e-3*ref_kohm
let nmos_unit_ua = -1e6*nmos_unit_ua
let pmos_unit_ua = 1e6*pmos_unit_ua
let idd_on_ua = -1e6*idd_on_ua - pmos_unit_ua
let idd_off_ua = -1e6*idd_off_ua
echo "iref_ua = $&iref_final_ua"
echo "ref_kohm = $&ref_kohm"
let ripple_pct = 100*(iref_max-iref_min)/iref_final
echo "ripple_pct = $&ripple_pct"
echo "bias_start_us = $&bias_start_us"
echo "nmos_unit_ua = $&nmos_unit_ua"
echo "pmos_unit_ua = $&pmos_unit_ua"
echo "idd_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "vbn_off_v = $&vbn_off"
echo "vbp_off_v = $&vbp_off"
rusage time
echo `sh $ROOT/bench/fixture/cputime.sh`
.endc
.end
