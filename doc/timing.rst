Bench times
===========

A whole-IP transient runs the real switched capacitor, the logic in d_cosim,
the clock with 0.2 ns edges and the aggressor. Its cost is set by the number
of time points at the clock and switching edges (about 1,900 a microsecond)
and by the evaluation of some 270 MOS devices at each point. The loop-alone
benches keep the same edges with about 170 devices, and cost a little over
half as much a microsecond.

Every transient deck uses trap integration, ``set xtrtol=7``, reltol = 2e-3
and TMAX = 10 ns. Against reltol = 1e-3 and TMAX = 2 ns, these settings moved
the irr figures at tt_1v20_27 by at most 0.013 dB (irr_2m_db 48.848 against
48.861 dB), the psrr figures of two mismatch samples by 0.001 dB, and the
start-up figures at ff_1v32_125 by 0.016 mV (centring) and 0.3% (supply
current), and saved 11 to 20% of the CPU time.

How a run is timed
------------------

Every transient deck and every block deck that sign-off runs ends with a
line that reads the ngspice process's own CPU time (user and system, all
threads, d_cosim included) from /proc through bench/fixture/cputime.sh and
logs it as "ngspice CPU time (seconds)"; the posts of the whole-IP benches
print it as the figure ``cpu_s``, as do the crossing benches, which read it
from the same line. The loop and noise benches, which are Python commands,
print ``cpu_s`` from the CPU time of their ngspice children, as does the
model bench. The logic and flow benches print ``cpu_s`` from the shell's
``time`` of Icarus and of the whole flow, every child process included. ngspice's
``rusage time`` is also in each log, but it gives the analysis's elapsed
time, which ran 3 to 7% above the CPU time while other simulations shared
the machine.

Whole sign-off
--------------

The last whole ``.ci/run``, on a fresh clone at the commit "One helper for
the operating-point code search, called by the noise, model and pole
benches" (the same circuits and benches as the run in the table below),
printed the same figures and took 23 min 05 s of wall time and 8,690 s of CPU
time by /usr/bin/time (user 8,605 s, system 85 s), 2.41 hours. Its benches'
logs add up to 8,607 s: irr 3,076 s, startup 1,704 s, psrr 1,246 s,
clockstop 389 s, tune 330 s, cross_slow and cross_fast 252 and 257 s, model
242 s, core 182 s, pole_code3 161 s, clockphase 160 s, the planted faults
169 s, pole_code1 88 s, lock 83 s, loop 82 s, cycle 72 s, flow 62 s, noise
30 s and the rest 22 s. That is under the 3 hours that let CI land on a
2-core machine, but over the 2 hours of W2. The same tree cost 12,939 s in
the run below, an hour earlier, so the machine's speed moves a whole run by
half; the table keeps that run's figures bench by bench.

Measured in one ``.ci/run`` on a fresh clone of the repository with an empty
HOME and a read-only copy of shared/ beside it, on the 8-core machine, at the
commit "Windows open 1 us after each corner's 0.1% drift, the op-amp's output
row recorded out of reach with three attempts, the core's rows against a
gradient in the README and review, and the review's smaller findings". The
whole ``.ci/run`` took 37 min 57 s of wall time and 12,939 s of CPU time by
/usr/bin/time (user 12,812 s, system 126 s), 3.59 hours. ``signoff run
signoff/sasir.toml`` spent 2,044 s on its rows. That is over the 3 hours that
let CI land on a 2-core machine, over the 2 hours that the review of the
drawn core asks for (W2), and over CI's 30-minute aim on 8 cores. The CPU
time of each bench below is the sum of the ``cpu_s`` figures of its runs
(the ngspice CPU time where a run's post does not print one), read from the
run's logs under build/signoff/sasir and build/signoff/sasir_core. They add
up to 12,830 s.

The machine has slowed since the earlier runs below. Every bench, the
small-signal loop bench too, cost 25 to 85% more than in the run at "Merge
branch 'model'", and one irr run at tt_1v20_27 alone on the machine
(``signoff sim ... -j 1``) took 344.7 s against 171 s in an earlier session.
The irr windows now open 2 us earlier at tt and 7 us earlier at ff and the
psrr window 2 us earlier, yet the irr runs cost more than in the run before
(323 against 220 s at tt). The new benches (pole_code3, pole_code1, cycle)
add 471 s and the placed pole 30 to 45 s to each model bench run.

Why 2 hours is not reached, bench by bench:

- startup (2,860 s): the locked row loop_settling judges this whole-IP bench
  at all three corners, and its final window must lie beyond the 50 us limit.
- irr (4,129 s) and psrr (2,017 s): the specification holds ten mismatch
  samples of each, and every window now opens 1 us after its corner's 0.1%
  drift time, the least that the window rows allow.
- clockstop, cross_slow and cross_fast (1,290 s): their rows judge a
  retuning and a settling against 50 us, so each run reaches past that.
- tune, model, the pole benches and the core (1,557 s): each runs one
  transient or ac set a corner, and the model bench's transient serves both
  the model's loop error and the placed pole.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - runs
     - CPU time a run
     - CPU time
   * - irr
     - 20 us transient at tt and ff (windows open at 9 us), 22 us at ss (11 us)
     - tt_1v20_27, ss_1v08_m40, ff_1v32_125 and ten mismatch samples at
       tt_1v20_27
     - 323.2 s at tt_1v20_27, 356.0 s at ss_1v08_m40, 347.2 s at
       ff_1v32_125, 278 to 347 s a sample
     - 4,129 s
   * - startup
     - 60 us transient
     - three corners
     - 922.5, 952.1 and 985.3 s (tt, ss, ff)
     - 2,860 s
   * - psrr
     - 14 us transient (window opens at 9 us)
     - ten mismatch samples at tt_1v20_27
     - 195.1 to 207.1 s
     - 2,017 s
   * - cross_slow, cross_fast (loop alone)
     - 60 us transients at ss, 125 C, wcs, 1.08 V and ff, -40 C, bcs,
       1.32 V
     - one each
     - 342.7 and 392.7 s
     - 735 s
   * - tune
     - two 40 us transients of the loop and the core, no logic
     - three corners
     - 175.5, 214.7 and 153.4 s
     - 544 s
   * - clockstop (loop alone)
     - 103 us transient, clock stopped from 28 to 48 us
     - tt_1v20_27
     - 554.0 s
     - 554 s
   * - model
     - operating-point code search, a 13 us sasir_tune transient, block
       operating points, ac, dc and noise runs, 32 mismatch copies of each
       block, 16 of the loop, one ac run of the whole IP and the placed
       pole's two ac runs
     - three corners
     - 127.1, 145.4 and 116.5 s
     - 389 s
   * - pole_code3, pole_code1
     - operating-point code search, a 20 us sasir_tune transient and the
       placed pole's ac runs at each crossing
     - ss and ff at 125 C, wcs, 1.08 V, and ff, -40 C, bcs, 1.32 V
     - 249.1 s (two crossings) and 115.8 s
     - 365 s
   * - core (signoff/sasir_core.toml)
     - 17 ac sweeps of the extracted core, Magic's netlist as it is
     - three corners
     - 80.7, 82.9 and 95.7 s
     - 259 s
   * - clockphase
     - sasir_scres with the logic, clk_ref stopped in each of four phases
     - tt_1v20_27
     - 220.3 s
     - 220 s
   * - loop
     - operating point and ac runs at every code
     - three corners
     - 40.8 to 48.6 s
     - 134 s
   * - planted faults
     - the loop bench on the compensation fault at three corners, the model
       bench on the C_sc fault at tt_1v20_27, the logic bench on the lock
       qualifier fault
     - five runs
     - 36.3 to 52.1 s (loop), 103.7 s (model), 1.0 s (logic)
     - 238 s
   * - cycle
     - dc sweeps of the window (nominal and eight mismatch draws) and of R3
       at each code, four crossings
     - once
     - 105.7 s
     - 106 s
   * - lock
     - sasir_lock's thresholds from dc sweeps, its response and ripple from
       three short transients
     - three corners and ten samples
     - 6.5 to 10.7 s
     - 109 s
   * - flow
     - the stock OpenROAD flow on the logic to the routed and checked block,
       two cores
     - once
     - 89.7 s
     - 90 s
   * - noise
     - operating point and noise runs
     - three corners
     - 16.9 to 18.6 s
     - 53 s
   * - opamp, window, bias, replica, logic
     - operating points, ac runs, short transients, and the logic's
       testbench and reset test in Icarus
     - 33, 3, 3, 3 and 1 runs
     - 0.3 to 3.8 s
     - 29 s
   * - sum of the benches
     -
     -
     -
     - 12,830 s (3.56 hours)

The layout, the rule script, the extraction, the tests and the layout fault
of signoff/sasir_core.toml (LVS catches it with no simulation) took under a
minute.

Against the run at the commit "The core drawn and extracted" (8,754 s for
the benches), the run at "Merge branch 'model'" added 420 s for the model
bench, the flow and their faults, and its startup runs took 20% more (692 s
at tt against 573 s). The CPU time of a run
rises with the load of the machine: one irr run at tt_1v20_27 took 171 s
alone and 203 to 220 s inside the CI runs, and the loop-alone runs differ by
up to a factor of two between CI runs, so a single CI run's figures are good
to about 20% for the whole-IP benches.

The run at the commit "Merge branch 'model'" took 25 min 24 s of wall
time and 9,428 s of CPU time by /usr/bin/time (2.62 hours); its benches'
logs added up to 9,344 s (irr 2,695 s, startup 2,108 s, psrr 1,864 s, the
crossing benches 590 s, clockstop 453 s, tune 418 s, model 272 s). A second
whole ``.ci/run`` on a fresh clone at the commit "Model bench
prints its figures and CPU time through the small-signal benches' report"
(the only code change since, the figures unchanged) was green as well and took
21 min 07 s of wall time and 8,163 s of CPU time by /usr/bin/time (2.27
hours). Its benches' logs add up to 8,091 s: irr 2,783 s, startup 1,630 s,
psrr 1,462 s, clockstop 383 s, tune 327 s, cross_slow and cross_fast 256 and
254 s, model 225 s, clockphase 165 s, the core 145 s, the planted faults
154 s, loop 103 s, lock 81 s, flow 61 s, noise 42 s and the rest 20 s. The
two runs differ by 13% for the same tree, and neither keeps the 2 hours.

Earlier runs
------------

Three whole ``.ci/run`` runs before the model was built, at the commits "The
core drawn and extracted", "One reader of the configuration's cells, and the
small-signal deck takes the core from the leaf netlist like every other leaf"
and "Layout script: the weave's tracks come from track_of alone ...", took
22 min 18 s, 23 min 47 s and 21 min 45 s of wall time and 8,303 s, 9,098 s
and 8,326 s of CPU time by /usr/bin/time. The run on the schematic core, at
the commit "Every bench that sign-off runs logs its ngspice CPU time", took
6,831 s for the benches; the extracted core made the whole-IP benches 22 to
25% dearer, the loop and noise benches 60 to 70%.

Segmented strings
-----------------

The drawn core lists its rppd strings segment by segment (8, 12 and 18
segments of 2u by 22.94u), where the schematic simulates each string as one
device. To measure what that costs, a copy of the three sasir_rtune cells
with the segments written out was run in the irr bench at tt_1v20_27, once
each way, alone on the machine, one run and one thread (``signoff sim
signoff/sasir.toml irr --corner tt_1v20_27 --samples 0 -j 1``):

.. list-table::
   :header-rows: 1

   * - strings
     - rppd devices in the netlist
     - CPU time
     - irr_min_db
     - irr_2m_db
   * - one device a string (the schematic before the core was drawn)
     - 12
     - 134.1 s
     - 45.954
     - 49.387
   * - segments written out
     - 47
     - 177.8 s
     - 45.964
     - 49.364

Segmented strings cost 1.33 times as much a simulated microsecond and moved
the irr figures by 0.01 and 0.02 dB. The same unsegmented run took 172.6 s
inside the whole ``.ci/run``, 29% more than alone, because eight runs shared
the eight cores there. Applied to the whole-IP benches and to the tune bench,
which also simulates the core, the factor gives 6,865 + 0.33 x 5,351 =
8,630 s (2.4 hours) for a whole ``.ci/run`` with segmented strings, still
under the 3 hours that let CI land on a 2-core machine. Extraction adds
parasitic capacitance to the core, which this estimate did not include; the
next section gives what the extracted core costs.

The extracted core
------------------

Magic's netlist of the drawn core holds 416 MOS fingers, 176 rppd segments
(dummies included) and 1,804 capacitors. Simulated as it is, 6 us of the irr
deck at tt_1v20_27 took 397 s against 58 s with the segmented schematic and
46 s with single-device strings, because its floating rppd body nets made the
LU factorisation about 30 times slower (design note "Floating rppd bodies in
the extracted core"). ``make extracted`` ties those nets to vss and joins the
fingers into 96 devices; on that netlist 1.5 us took 11.6 s against 15.0 s
with the segmented schematic, and a whole irr run at tt_1v20_27 171 s alone
on the machine against 173 s for the schematic core of single-device strings
inside the earlier CI run. Every whole-IP bench simulates that netlist; the
core's own bench simulates Magic's netlist as it is.
