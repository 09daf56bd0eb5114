SASIR start-up from a 1 us supply ramp, whole IP on transistors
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
xsource in_ip in_qp in_in in_qn sasir_quiet vcm=0.75

.options method=trap reltol=2e-3
.control
save v(xdut.xtune.a) v(xdut.xtune.m) v(xdut.s) v(xdut.vtune) v(xdut.e1) v(xdut.e2) v(xdut.e3)
+ v(ready) v(vdd_ip) v(vss) i(vmeter) v(xdut.xbias.ref)
+ @n.xdut.xtune.xa1.xm6.nsg13_lv_nmos[vds] @n.xdut.xtune.xa1.xm6.nsg13_lv_nmos[vdss] @n.xdut.xtune.xa1.xm7.nsg13_lv_pmos[vds] @n.xdut.xtune.xa1.xm7.nsg13_lv_pmos[vdss] @n.xdut.xtune.xa2.xm6.nsg13_lv_nmos[vds] @n.xdut.xtune.xa2.xm6.nsg13_lv_nmos[vdss] @n.xdut.xtune.xa2.xm7.nsg13_lv_pmos[vds] @n.xdut.xtune.xa2.xm7.nsg13_lv_pmos[vdss]
set xtrtol=7
tran 1n 60u 0 10n
rusage time
echo `sh $ROOT/bench/fixture/cputime.sh`
set wr_singlescale
set wr_vecnames
let a = v(xdut.xtune.a)
let m = v(xdut.xtune.m)
let s = v(xdut.s)
let vtune = v(xdut.vtune)
let e1 = v(xdut.e1) - v(vss)
let e2 = v(xdut.e2) - v(vss)
let e3 = v(xdut.e3) - v(vss)
let ready = v(ready) - v(vss)
let vdd_pin = v(vdd_ip) - v(vss)
let idd = i(vmeter)
let vref = v(xdut.xbias.ref) - v(vss)
* OUTPUT DEVICE MARGINS OF A1 AND A2
let a1_nmos = abs(@n.xdut.xtune.xa1.xm6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xtune.xa1.xm6.nsg13_lv_nmos[vdss])
let a1_pmos = abs(@n.xdut.xtune.xa1.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtune.xa1.xm7.nsg13_lv_pmos[vdss])
let a2_nmos = abs(@n.xdut.xtune.xa2.xm6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xtune.xa2.xm6.nsg13_lv_nmos[vdss])
let a2_pmos = abs(@n.xdut.xtune.xa2.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xtune.xa2.xm7.nsg13_lv_pmos[vdss])
wrdata startup.dat a m s vtune e1 e2 e3 ready vdd_pin idd vref a1_nmos a1_pmos a2_nmos a2_pmos
.endc
.end
