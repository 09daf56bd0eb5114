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

Measured in one ``.ci/run`` on a fresh clone of the repository with an empty
HOME, on the 8-core machine, at the commit "Notes, review and README: the
summing stage's two-tone check on transistors and the model bench's spread".
The whole ``.ci/run`` took 29 min 49 s of wall time and 10,517 s of CPU time
by /usr/bin/time (user 10,413 s, system 104 s), 2.92 hours, under the 3
hours that it must keep to on this machine. ``signoff run
signoff/sasir.toml`` took 1,714 s of wall time and ``signoff run
signoff/sasir_core.toml`` 63 s. The CPU time of each bench below is the sum
of the ``cpu_s`` figures of its runs (the ngspice CPU time where a run's post
does not print one), read from the run's logs under build/signoff/sasir and
build/signoff/sasir_core. They add up to 10,434 s; the rest is the build, the
tests and signoff's own work.

Against the run before it (12,939 s, below), the model bench now reads 96
copies of each tunable resistor and 24 of the loop and runs an ac of the
whole IP at 24 mismatch seeds (277 s at tt_1v20_27 against 127 s), and the
new benches lag (30 s over three corners) and sumdc (11 s) were timed before
they landed: signoff sim at one corner gave 18, 8 and 12 s for lag and 11.2 s
for sumdc. The whole-IP benches cost less than in that run (irr 3,091 against
4,129 s, startup 2,163 against 2,860 s); the same tree cost 8,690 s an hour
after that run, so most of the difference is the machine's speed.

Why 2 hours is not reached, bench by bench:

- startup (2,163 s): the locked row loop_settling judges this whole-IP bench
  at all three corners, and its final window must lie beyond the 50 us limit.
- irr (3,091 s) and psrr (1,527 s): the specification holds ten mismatch
  samples of each, and every window opens 1 us after its corner's 0.1%
  drift time, the least that the window rows allow.
- clockstop, cross_slow and cross_fast (937 s): their rows judge a
  retuning and a settling against 50 us, so each run reaches past that.
- model, tune, the pole benches and the core (1,477 s): each runs one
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
     - 233.8 s at tt_1v20_27, 269.9 s at ss_1v08_m40, 254.2 s at
       ff_1v32_125, 220 to 251 s a sample
     - 3,091 s
   * - startup
     - 60 us transient
     - three corners
     - 697.9, 710.4 and 754.4 s (tt, ss, ff)
     - 2,163 s
   * - psrr
     - 14 us transient (window opens at 9 us)
     - ten mismatch samples at tt_1v20_27
     - 141.0 to 167.8 s
     - 1,527 s
   * - model
     - operating-point code search, a 13 us sasir_tune transient, block
       operating points, ac, dc and noise runs, 32 mismatch copies of each
       block and 96 of each tunable resistor, 24 of the loop, one ac run of
       the whole IP, an ac of the whole IP at 24 mismatch seeds (tt_1v20_27
       only) and the placed pole's two ac runs
     - three corners
     - 276.3, 157.9 and 165.7 s (tt, ss, ff)
     - 600 s
   * - cross_slow, cross_fast (loop alone)
     - 60 us transients at ss, 125 C, wcs, 1.08 V and ff, -40 C, bcs,
       1.32 V
     - one each
     - 260.9 and 279.7 s
     - 541 s
   * - planted faults
     - the loop bench on the compensation fault at three corners, the model
       bench on the C_sc fault at tt_1v20_27, the logic bench on the lock
       qualifier fault
     - five runs
     - 35.9 to 107.8 s (loop), 317.0 s (model), 1.1 s (logic)
     - 499 s
   * - tune
     - two 40 us transients of the loop and the core, no logic
     - three corners
     - 140.2, 146.5 and 114.8 s (tt, ss, ff)
     - 402 s
   * - clockstop (loop alone)
     - 103 us transient, clock stopped from 28 to 48 us
     - tt_1v20_27
     - 396.7 s
     - 397 s
   * - pole_code3, pole_code1
     - operating-point code search, a 20 us sasir_tune transient and the
       placed pole's ac runs at each crossing
     - ss and ff at 125 C, wcs, 1.08 V, and ff, -40 C, bcs, 1.32 V
     - 205.0 s (two crossings) and 97.0 s
     - 302 s
   * - core (signoff/sasir_core.toml)
     - 17 ac sweeps of the extracted core, Magic's netlist as it is
     - three corners
     - 58.4, 57.5 and 58.1 s
     - 174 s
   * - clockphase
     - sasir_scres with the logic, clk_ref stopped in each of four phases
     - tt_1v20_27
     - 169.5 s
     - 170 s
   * - loop
     - operating point and ac runs at every code
     - three corners
     - 27.5, 28.5 and 109.0 s (tt, ss, ff)
     - 165 s
   * - noise
     - operating point and noise runs
     - three corners
     - 11.7, 10.2 and 82.2 s (tt, ss, ff)
     - 104 s
   * - cycle
     - dc sweeps of the window (nominal and eight mismatch draws) and of R3
       at each code, four crossings
     - once
     - 87.9 s
     - 88 s
   * - lock
     - sasir_lock's thresholds from dc sweeps, its response and ripple from
       three short transients
     - three corners and ten samples
     - 5.4 to 8.1 s
     - 82 s
   * - flow
     - the stock OpenROAD flow on the logic to the routed and checked block,
       two cores
     - once
     - 66.8 s
     - 67 s
   * - lag
     - ac runs of R3's two-port on the extracted core at codes 1 to 3
     - three corners
     - 13.6, 6.7 and 9.3 s (tt, ss, ff)
     - 30 s
   * - sumdc
     - a 4 us transient of the summing stage with one follower and the
       bias, and two ac runs of its common-mode loop, at eight crossings
     - once
     - 11.3 s
     - 11 s
   * - opamp, window, bias, replica, logic
     - operating points, ac runs, short transients, and the logic's
       testbench and reset test in Icarus
     - 33, 3, 3, 3 and 1 runs
     - 0.2 to 3.1 s
     - 23 s
   * - sum of the benches
     -
     -
     -
     - 10,434 s (2.90 hours)

The loop and noise benches at ff_1v32_125 cost three to eight times what
they cost at the other corners in this run (109.0 against 27.5 s, 82.2
against 11.7 s); a noise run by signoff sim at ff_1v32_125 earlier the same
day took 74.3 s. Why that corner costs more was not looked into.

The same benches on a slower machine
------------------------------------

One ``.ci/run`` on a fresh clone with an empty HOME, at the commit "Ports:
the out_p, out_n row states the passband gain's input", whose tree differs
from that of the run above only in documents and in how four posts (loop,
sumdc, cycle and the small-signal probe) read their runs, was green (sasir
SIGNOFF OPEN with only opamp_low_output failing, sasir_core SIGNOFF PASS)
but took 1 h 04 min 47 s of wall time and 24,258 s of CPU time by
/usr/bin/time (user 24,093 s, system 165 s), 6.74 hours, over the 3 hours
that the run must keep to. ``signoff run signoff/sasir.toml`` took 3,700 s
of wall time and ``signoff run signoff/sasir_core.toml`` 156 s. Its benches'
logs, read as above, add up to 24,092 s: irr 7,653 s, startup 4,534, psrr
4,085, model 1,315, the planted faults 905, clockstop 895, tune 878,
cross_fast 593, cross_slow 530, the core 435, pole_code3 407, loop 376,
clockphase 355, noise 235, pole_code1 219, lock 213, cycle 163, flow 162,
lag 63, sumdc 26, opamp 20, window 18, bias 7, logic 4 and replica 3 s.
Every bench cost 1.8 to 2.7 times what it cost above, the OpenROAD flow (162
against 67 s) as much as the ngspice benches, and one irr run at tt_1v20_27
by signoff sim on the idle machine after that run took 581.7 s against 233.8
s in the run above with seven others beside it. So the machine, not the
tree, made the difference. No bench was shortened for it: the figures in the
table above are those of the faster run.

Earlier whole runs
------------------

The run at the commit "Windows open 1 us after each corner's 0.1% drift, the
op-amp's output row recorded out of reach with three attempts, the core's
rows against a gradient in the README and review, and the review's smaller
findings" took 37 min 57 s of wall time and 12,939 s of CPU time by
/usr/bin/time (3.59 hours), its benches 12,830 s: irr 4,129 s, startup
2,860 s, psrr 2,017 s, clockstop, cross_slow and cross_fast 1,290 s, tune,
model, the pole benches and the core 1,557 s. A run an hour later at the
next commit, "One helper for the operating-point code search, called by the
noise, model and pole benches", with the same circuits and benches, printed
the same figures in 23 min 05 s and 8,690 s (2.41 hours), so the machine's
speed moved a whole run by half.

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
