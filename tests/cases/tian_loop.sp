* Known loop for the Tian probe: gain 1000, poles at 1 kHz and 1 MHz, feedback 0.1
vin inp 0 dc 0.5
e1 o1 0 inp fb 1000
r1 o1 o2 1k
c1 o2 0 159.155n
e2 o3 0 o2 0 1
r2 o3 x 1k
c2 x 0 159.155p
vprobe x y dc 0 ac 0
iprobe 0 x dc 0 ac 0
rf1 y fb 9k
rf2 fb 0 1k
.control
set wr_singlescale
set wr_vecnames
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 10 100meg
let vone = v(x)
let ione = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 100meg
let vtwo = v(x)
let itwo = i(vprobe)
let v1r = real(ac1.vone)
let v1i = imag(ac1.vone)
let i1r = real(ac1.ione)
let i1i = imag(ac1.ione)
let v2r = real(vtwo)
let v2i = imag(vtwo)
let i2r = real(itwo)
let i2i = imag(itwo)
wrdata $TIAN_OUT v1r v1i i1r i1i v2r v2i i2r i2i
.endc
.end
