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
HOME and a read-only copy of shared/ beside it, on the 8-core machine, at the
commit "Merge branch 'model'" (the model, the logic's testbench, the flow and
the datasheet built). The whole ``.ci/run`` took 25 min 24 s of wall time and
9,428 s of CPU time by /usr/bin/time (user 9,329 s, system 99 s), 2.62 hours.
``signoff run signoff/sasir.toml`` took 1,429 s of wall time and ``signoff run
signoff/sasir_core.toml`` 81 s. The run keeps CI's 30-minute aim on 8 cores
and the 3 hours of CPU that let CI land on a 2-core machine, with 13% to
spare, but not the 2 hours that the review of the drawn core asks for (W2).
The CPU time of each bench below is the sum of the ``cpu_s`` figures of its
runs (the ngspice CPU time where a run's post does not print one), read from
the run's logs under build/signoff/sasir and build/signoff/sasir_core. They
add up to 9,344 s.

The whole-IP benches, the tune bench, the model bench and the core's own
bench simulate the extracted core; the rest of the circuit is schematic. The
aggressor runs on the shared rails.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - runs
     - CPU time a run
     - CPU time
   * - irr
     - 22 us transient at tt and ss (windows open at 12 us), 28 us at ff
     - tt_1v20_27, ss_1v08_m40, ff_1v32_125 and ten mismatch samples at
       tt_1v20_27
     - 203.4 s at tt_1v20_27, 207.8 s at ss_1v08_m40, 262.2 s at
       ff_1v32_125, 191 to 212 s a sample
     - 2,695 s
   * - startup
     - 60 us transient
     - three corners
     - 692.2, 696.7 and 719.2 s (tt, ss, ff)
     - 2,108 s
   * - psrr
     - 17 us transient (window opens at 12 us)
     - ten mismatch samples at tt_1v20_27
     - 150.4 to 206.3 s
     - 1,864 s
   * - cross_slow, cross_fast (loop alone)
     - 60 us transients at ss, 125 C, wcs, 1.08 V and ff, -40 C, bcs,
       1.32 V
     - one each
     - 298.2 and 291.5 s
     - 590 s
   * - clockstop (loop alone)
     - 103 us transient, clock stopped from 28 to 48 us
     - tt_1v20_27
     - 453.4 s
     - 453 s
   * - tune
     - two 40 us transients of the loop and the core, no logic
     - three corners
     - 145.5, 145.7 and 127.1 s
     - 418 s
   * - model
     - operating-point code search, a 13 us sasir_tune transient, block
       operating points, ac, dc and noise runs, 32 mismatch copies of each
       block, 16 of the loop, and one ac run of the whole IP
     - three corners
     - 91.6, 99.3 and 80.7 s
     - 272 s
   * - core (signoff/sasir_core.toml)
     - 17 ac sweeps of the extracted core, Magic's netlist as it is
     - three corners
     - 68.6, 68.3 and 72.8 s
     - 210 s
   * - clockphase
     - sasir_scres with the logic, clk_ref stopped in each of four phases
     - tt_1v20_27
     - 181.0 s
     - 181 s
   * - loop
     - operating point and ac runs at every code
     - three corners
     - 41.6 to 47.4 s
     - 132 s
   * - planted faults
     - the loop bench on the compensation fault at three corners, the model
       bench on the C_sc fault at tt_1v20_27, the logic bench on the lock
       qualifier fault
     - five runs
     - 32.8 to 36.0 s (loop), 75.6 s (model), 1.2 s (logic)
     - 180 s
   * - lock
     - sasir_lock's thresholds from dc sweeps, its response and ripple from
       three short transients
     - three corners and ten samples
     - 6.6 to 7.7 s
     - 91 s
   * - flow
     - the stock OpenROAD flow on the logic to the routed and checked block,
       two cores
     - once
     - 71.3 s
     - 71 s
   * - noise
     - operating point and noise runs
     - three corners
     - 13.5 to 26.7 s
     - 56 s
   * - opamp, window, bias, replica, logic
     - operating points, ac runs, short transients, and the logic's
       testbench and reset test in Icarus
     - 33, 3, 3, 3 and 1 runs
     - 0.2 to 2.9 s
     - 24 s
   * - sum of the benches
     -
     -
     -
     - 9,344 s (2.60 hours)

The layout, the rule script, the extraction, the tests and the layout fault
of signoff/sasir_core.toml (LVS catches it with no simulation) took under a
minute.

Against the run at the commit "The core drawn and extracted" (8,754 s for
the benches), the model bench, the flow and their faults add 420 s, and the
startup runs took 20% more (692 s at tt against 573 s). The CPU time of a run
rises with the load of the machine: one irr run at tt_1v20_27 took 171 s
alone and 203 to 220 s inside the CI runs, and the loop-alone runs differ by
up to a factor of two between CI runs, so a single CI run's figures are good
to about 20% for the whole-IP benches.

A second whole ``.ci/run`` on a fresh clone at the commit "Model bench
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
