* ppf_ac: polyphase core alone, wanted and image sequences through 1 kohm, 0.1 pF loads
.include $ROOT/spice/sasir_rtune1.spice
.include $ROOT/spice/sasir_rtune2.spice
.include $ROOT/spice/sasir_rtune3.spice
.include $ROOT/spice/sasir_ppf.spice

.param vcm=0.35
.param vtune=0.824

* GATE BUSES, CODE 2
vg0 g0 0 {vtune}
vg1 g1 0 {vtune}
vg2 g2 0 {vtune}
vg3 g3 0 0

* WANTED SEQUENCE, Q LAGGING
vwip swip 0 dc {vcm} ac 1 0
vwqp swqp 0 dc {vcm} ac 1 -90
vwin swin 0 dc {vcm} ac 1 180
vwqn swqn 0 dc {vcm} ac 1 90
rwip swip wip 1k
rwqp swqp wqp 1k
rwin swin win 1k
rwqn swqn wqn 1k
xwanted wip wqp win wqn woip woqp woin woqn g0 g1 g2 g3 0 sasir_ppf
cwip woip 0 0.1p
cwqp woqp 0 0.1p
cwin woin 0 0.1p
cwqn woqn 0 0.1p

* IMAGE SEQUENCE, Q LEADING
vmip smip 0 dc {vcm} ac 1 0
vmqp smqp 0 dc {vcm} ac 1 90
vmin smin 0 dc {vcm} ac 1 180
vmqn smqn 0 dc {vcm} ac 1 -90
rmip smip mip 1k
rmqp smqp mqp 1k
rmin smin min 1k
rmqn smqn mqn 1k
ximage mip mqp min mqn moip moqp moin moqn g0 g1 g2 g3 0 sasir_ppf
cmip moip 0 0.1p
cmqp moqp 0 0.1p
cmin moin 0 0.1p
cmqn moqn 0 0.1p

.control
set num_threads=1
save woip woin moip moin
ac lin 401 1meg 3meg

* I OUTPUT, BOTH SEQUENCES
let wanted = mag(v(woip) - v(woin))
let image = mag(v(moip) - v(moin))
let irr = db(wanted / image)
let gain = db(wanted / 2)
meas ac irr_1m_db find irr at=1meg
meas ac irr_2m_db find irr at=2meg
meas ac irr_3m_db find irr at=3meg
meas ac irr_min_db min irr from=1meg to=3meg
meas ac gain_2m_db find gain at=2meg
print irr_1m_db irr_2m_db irr_3m_db irr_min_db gain_2m_db
.endc
.end
