sasir_sum with both pairs at the filter common mode, 1 pF on each output
.include $ROOT/spice/sasir_sum.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibp vbp 0 5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUTS
* The I pair alone is driven, 100 mV differential at 2 MHz in the transient.
vcm cm 0 dc 0.35
vip ip cm dc 0 ac 0.5 sin(0 0.05 2meg)
vin in cm dc 0 ac -0.5 sin(0 -0.05 2meg)
vqp qp cm dc 0
vqn qn cm dc 0

xdut vdd 0 ip in qp qn outp outn vbp sasir_sum
cp outp 0 1p
cn outn 0 1p

* Q PAIR COPY
vddq vdd_q 0 {vdd}
ibp2 vbp2 0 5u
xbp2 vbp2 vbp2 vdd_q vdd_q sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vqp2 qp2 cm dc 0 ac 0.5
vqn2 qn2 cm dc 0 ac -0.5
xq vdd_q 0 cm cm qp2 qn2 outp2 outn2 vbp2 sasir_sum
cp2 outp2 0 1p
cn2 outn2 0 1p

.control
set num_threads=1
op
let idd_ua = -1e6*i(vdd)
let out_cm_v = (v(outp)+v(outn))/2
let tail_margin_mv = 1000*(abs(@n.xdut.xm1.nsg13_lv_pmos[vds])-abs(@n.xdut.xm1.nsg13_lv_pmos[vdss]))
let pair_margin_mv = 1000*(abs(@n.xdut.xm3.nsg13_lv_pmos[vds])-abs(@n.xdut.xm3.nsg13_lv_pmos[vdss]))
echo "idd_ua = $&idd_ua"
echo "out_cm_v = $&out_cm_v"
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"

ac lin 1 2meg 2meg
let gain_i_db = db(v(outp)-v(outn))
let gain_q_db = db(v(outp2)-v(outn2))
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"

tran 5n 3u 0 5n
let vd = v(outp)-v(outn)
meas tran out_max max vd from=2u to=3u
meas tran out_min min vd from=2u to=3u
let large_gain_db = db((out_max-out_min)/0.2)
echo "large_gain_db = $&large_gain_db"

* HIGHEST FILTER COMMON MODE
alter vcm dc=0.44
op
let tail_margin_hi_mv = 1000*(abs(@n.xdut.xm1.nsg13_lv_pmos[vds])-abs(@n.xdut.xm1.nsg13_lv_pmos[vdss]))
let tail_vsd_hi_v = abs(@n.xdut.xm1.nsg13_lv_pmos[vds])
echo "tail_vsd_hi_v = $&tail_vsd_hi_v"
echo "tail_margin_hi_mv = $&tail_margin_hi_mv"
.endc
.end
