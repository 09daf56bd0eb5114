sasir_scres and the logic, clk_ref stopped once in each phase of the reference cycle
.include $ROOT/spice/sasir_scres.spice
.include $ROOT/spice/sasir_ctrl.spice

* STOP TIMES
* Every stop and restart falls in the low half of a reference cycle. The
* clock runs 785 cycles between a restart and the next stop, one more than a
* multiple of four, so each stop freezes the phases one state later than the
* last one.
.param tclk=31.25n
.param stop1={816*tclk + 20n} pause={64*tclk} run={785*tclk}
.param restart1={stop1 + pause} stop2={restart1 + run}
.param restart2={stop2 + pause} stop3={restart2 + run}
.param restart3={stop3 + pause} stop4={restart3 + run}
.param restart4={stop4 + pause} finish={restart4 + 24.5u}

* SUPPLY, ENABLE AND BIAS
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
xbias vdd 0 en vbn vbp sasir_bias

* CLOCK
* 32 MHz through 50 ohm with 0.2 ns edges, following the supply, held low
* during the four stops.
vpulse unit 0 pulse(0 1 0 0.2n 0.2n 15.425n 31.25n)
bdrive drive 0 v = v(unit) * v(vdd) * ((time < stop1) || (time >= restart1 && time < stop2) || (time >= restart2 && time < stop3) || (time >= restart3 && time < stop4) || (time >= restart4) ? 1 : 0)
rsource drive clk_ref 50

* SWITCHED CAPACITOR
* M is held by a source in place of the reference amplifier, and B is fed
* with I0.
vm m 0 0.31
ib vdd b pwl(0 0 1u 2.2u)
xsc vdd 0 b m h phi1 phi2 clkok vbn vbp e3 sasir_scres

* WINDOW AND LOCK DECISIONS
* The search sees vtune inside the window and the loop in lock, so it holds
* code 2. The window and the lock pair are left out, because their 43
* devices nearly doubled the run time, and their own benches cover them.
vup up 0 0
vdn dn 0 0
vmore more 0 0
vless less 0 0

* LOGIC
xctrl vdd 0 clk_ref en clkok up dn more less phi1 phi2 e1 e2 e3 ready sasir_ctrl
ce1 e1 0 5f
ce2 e2 0 5f
ce3 e3 0 5f
cready ready 0 50f

.csparam stop1={stop1} stop2={stop2} stop3={stop3} stop4={stop4}
.csparam restart1={restart1} restart2={restart2} restart3={restart3} restart4={restart4}
.csparam finish={finish} supply={vdd}

.options method=trap reltol=1e-3
.control
set num_threads=1
set xtrtol=7
save v(vdd) v(phi1) v(phi2) v(clkok) v(ready) v(e1) v(e2) v(e3)
+ @n.xsc.xmchg1.nsg13_lv_pmos[ids] @n.xsc.xmchg2.nsg13_lv_pmos[ids]
tran 1n $&finish 0 10n
let half = supply/2
set half = "$&half"
let tclk = 31.25n

* POWER-UP
meas tran ready_first when v(ready)=$half rise=1
meas tran clkok_min_start min v(clkok) from=1.5u to=$&stop1
let ready_first_us = 1e6*ready_first
let clkok_drops = clkok_min_start lt $half

* EACH STOP
let seen0 = 0
let seen1 = 0
let seen2 = 0
let seen3 = 0
let clkok_fall_us = 0
let ready_fall_us = 0
let clkok_return_us = 0
let phases_return_ns = 0
let ready_return_min_us = 1000
let ready_return_max_us = 0
let code_wrong = 0
let ready_low_at_stop = 0
let detector_ua = 0
foreach k 1 2 3 4
  let t_stop = stop$k
  let t_restart = restart$k
  let t_frozen = t_stop - 5n
  let t_before = t_frozen - tclk
  let t_settled = t_restart + 0.5u
  let t_next = t_restart + 24.45u
  meas tran phi1_now find v(phi1) at=$&t_frozen
  meas tran phi2_now find v(phi2) at=$&t_frozen
  meas tran phi1_before find v(phi1) at=$&t_before
  meas tran phi2_before find v(phi2) at=$&t_before
  meas tran ready_at_stop find v(ready) at=$&t_frozen

  * phi1 high, the gap after it, phi2 high, the gap after it
  let high1 = phi1_now gt $half
  let after1 = (1 - high1) * (phi1_before gt $half)
  let high2 = (phi2_now gt $half)
  let after2 = (1 - high1) * (1 - after1) * (1 - high2) * (phi2_before gt $half)
  let seen0 = seen0 + high1 - seen0*high1
  let seen1 = seen1 + after1 - seen1*after1
  let seen2 = seen2 + high2 - seen2*high2
  let seen3 = seen3 + after2 - seen3*after2

  meas tran clkok_fall when v(clkok)=$half fall=1 td=$&t_stop
  meas tran ready_fall when v(ready)=$half fall=1 td=$&t_stop
  meas tran clkok_rise when v(clkok)=$half rise=1 td=$&t_restart
  meas tran phi1_back when v(phi1)=$half rise=4 td=$&t_restart
  meas tran phi2_back when v(phi2)=$half rise=4 td=$&t_restart
  meas tran ready_rise when v(ready)=$half rise=1 td=$&t_restart
  meas tran clkok_min min v(clkok) from=$&t_settled to=$&t_next
  meas tran e1_code find v(e1) at=$&t_next
  meas tran e2_code find v(e2) at=$&t_next
  meas tran e3_code find v(e3) at=$&t_next
  meas tran charge1 avg @n.xsc.xmchg1.nsg13_lv_pmos[ids] from=$&t_settled to=$&t_next
  meas tran charge2 avg @n.xsc.xmchg2.nsg13_lv_pmos[ids] from=$&t_settled to=$&t_next

  let clkok_fall_us = max(clkok_fall_us, 1e6*(clkok_fall - t_stop))
  let ready_fall_us = max(ready_fall_us, 1e6*(ready_fall - t_stop))
  let clkok_return_us = max(clkok_return_us, 1e6*(clkok_rise - t_restart))
  let phases_return_ns = max(phases_return_ns, 1e9*(max(phi1_back, phi2_back) - t_restart))
  let ready_return_min_us = min(ready_return_min_us, 1e6*(ready_rise - t_restart))
  let ready_return_max_us = max(ready_return_max_us, 1e6*(ready_rise - t_restart))
  let clkok_drops = clkok_drops + (clkok_min lt $half)
  let ready_low_at_stop = ready_low_at_stop + (ready_at_stop lt $half)
  let code_wrong = code_wrong + (e1_code lt $half) + (e2_code lt $half) + (e3_code gt $half)
  let detector_ua = max(detector_ua, 1e6*(abs(charge1) + abs(charge2)))
end
let phases_covered = seen0 + seen1 + seen2 + seen3

echo "phases_covered = $&phases_covered"
echo "clkok_fall_us = $&clkok_fall_us"
echo "ready_fall_us = $&ready_fall_us"
echo "clkok_return_us = $&clkok_return_us"
echo "phases_return_ns = $&phases_return_ns"
echo "ready_return_min_us = $&ready_return_min_us"
echo "ready_return_max_us = $&ready_return_max_us"
echo "ready_first_us = $&ready_first_us"
echo "clkok_drops = $&clkok_drops"
echo "ready_low_at_stop = $&ready_low_at_stop"
echo "code_wrong = $&code_wrong"
echo "detector_ua = $&detector_ua"
rusage all
echo `sh $ROOT/bench/fixture/cputime.sh`
.endc
.end
