sasir_follower driven through 2 kohm into the first filter stage
.include $ROOT/spice/sasir_follower.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibn vdd vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SOURCE
vin src 0 dc 0.75 ac 1 sin(0.75 0.1 2meg)
rsrc src in 2k

* FILTER LOAD
* The first stage's resistors and the common-mode sense resistor carry no DC,
* so they are returned to ground for AC only.
cin out 0 9.2p
rstage out ac1 16k
cstage ac1 0 1u
rsense out ac2 60k
csense ac2 0 1u

xdut vdd 0 in out vbn sasir_follower

* OUTPUT RESISTANCE
* A second copy with its own bias takes the test current, so that the 1 A
* injection cannot reach the gain copy through vbn.
vref src2 0 dc 0.75
rsrc2 src2 in2 2k
itest 0 out2 dc 0 ac 1
ibn2 vdd vbn2 5u
xbn2 vbn2 vbn2 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrout vdd 0 in2 out2 vbn2 sasir_follower

.control
set num_threads=1
op
let sink_margin_mv = 1000*(@n.xdut.xm2.nsg13_lv_nmos[vds]-@n.xdut.xm2.nsg13_lv_nmos[vdss])
let idd_ua = -1e6*i(vdd)/2
echo "out_cm_v = $&v(out)"
echo "sink_margin_mv = $&sink_margin_mv"
echo "idd_ua = $&idd_ua"

ac lin 1 2meg 2meg
let gain = mag(v(out)/v(in))
let gain_db = db(v(out)/v(src))
let rout_ohm = mag(v(out2))
echo "gain = $&gain"
echo "gain_db = $&gain_db"
echo "rout_ohm = $&rout_ohm"

tran 5n 2u 0 5n
meas tran out_max max v(out) from=1u to=2u
meas tran out_min min v(out) from=1u to=2u
let swing_gain = (out_max-out_min)/0.2
echo "swing_gain = $&swing_gain"
.endc
.end
