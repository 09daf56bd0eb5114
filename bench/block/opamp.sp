sasir_opamp in unity feedback at 0.12 V out, sinking twice I0, and sasir_loopamp at its loop operating point
.include $ROOT/spice/sasir_opamp.spice
.include $ROOT/spice/sasir_loopamp.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* UNITY FEEDBACK
* The loop is closed for DC through lfb and opened for AC by it, so the AC
* response at inn is the loop gain at the operating point.
vin inp 0 dc 0.12
lfb out inn 1T
cac inn ac 1T
vac ac 0 dc 0 ac 1

* LOAD AT NODE M
isink out 0 4.4u
cload out 0 2p

xdut vdd 0 inp inn out vbp vbn sasir_opamp

* LOOP AMPLIFIER AT CODE 2
* A level shift in the feedback holds the inputs near A and the output near
* vtune, where A1 works in the loop.
vina1 inpa1 0 dc 0.39
vshift outa1 fba1 dc 0.43
lfba1 fba1 inna1 1T
cfba1 inna1 0 1p
ve1b e1b 0 dc 0
ve2b e2b 0 dc 0
ve3b e3b 0 dc {vdd}
xa1 vdd 0 inpa1 inna1 outa1 vbp e1b e2b e3b sasir_loopamp
rfa1 outa1 vtunea1 8.4k
cfa1 vtunea1 0 10p

.control
set num_threads=1
op
let sys_offset_mv = 1000*(v(out)-v(inp))
let nmos_margin_mv = 1000*(@n.xdut.xm6.nsg13_lv_nmos[vds]-@n.xdut.xm6.nsg13_lv_nmos[vdss])
let pmos_margin_mv = 1000*(abs(@n.xdut.xm7.nsg13_lv_pmos[vds])-abs(@n.xdut.xm7.nsg13_lv_pmos[vdss]))
let tail_margin_mv = 1000*(abs(@n.xdut.xm5.nsg13_lv_pmos[vds])-abs(@n.xdut.xm5.nsg13_lv_pmos[vdss]))
let a1_offset_mv = 1000*(v(inna1)-v(inpa1))
echo "out_v = $&v(out)"
echo "sys_offset_mv = $&sys_offset_mv"
echo "nmos_margin_mv = $&nmos_margin_mv"
echo "pmos_margin_mv = $&pmos_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "a1_offset_mv = $&a1_offset_mv"
ac dec 40 1 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_ph when loop_db=0
let pm_deg = 180 + phase_deg
let ugf_khz = ugf_hz/1000
echo "gain_db = $&gain_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
echo `sh $ROOT/bench/fixture/cputime.sh`
.endc
.end
