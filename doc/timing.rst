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
print ``cpu_s`` from the CPU time of their ngspice children. ngspice's
``rusage time`` is also in each log, but it gives the analysis's elapsed
time, which ran 3 to 7% above the CPU time while other simulations shared
the machine.

Whole sign-off
--------------

Measured in one ``.ci/run`` on a fresh clone of the repository with an empty
HOME, on the 8-core machine, at the commit "The core drawn and extracted".
The whole ``.ci/run`` took 22 min 18 s of wall time. ``signoff run
signoff/sasir.toml`` took 1,251 s of wall time and ``signoff run
signoff/sasir_core.toml`` 80 s, so the run keeps CI's 30-minute aim on 8
cores but no longer the 20 minutes that the review of the plan set (finding
10). The CPU time of each bench below is the sum of the ``cpu_s`` figures of
its runs (the ngspice CPU time where a run's post does not print one), read
from the run's logs under build/signoff/sasir and build/signoff/sasir_core.

The benches' own logs add up to 8,754 s (2.43 hours). /usr/bin/time read only
8,303 s for the whole ``.ci/run`` (user 8,220 s, system 84 s), less than the
benches' sum, so it misses some of the processes that the tool starts; we
hold the larger figure to the 3 hours that let CI land on a 2-core machine.

The whole-IP benches, the tune bench and the core's own bench simulate the
extracted core; the rest of the circuit is schematic. The aggressor runs on
the shared rails.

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
     - 219.6 s at tt_1v20_27, 228.3 s at ss_1v08_m40, 284.2 s at
       ff_1v32_125, 203 to 220 s a sample
     - 2,849 s
   * - psrr
     - 17 us transient (window opens at 12 us)
     - ten mismatch samples at tt_1v20_27
     - 153.8 to 168.2 s
     - 1,620 s
   * - startup
     - 60 us transient
     - three corners
     - 573.0, 578.7 and 609.9 s (tt, ss, ff)
     - 1,762 s
   * - clockstop (loop alone)
     - 103 us transient, clock stopped from 28 to 48 us
     - tt_1v20_27
     - 384.1 s
     - 384 s
   * - cross_slow, cross_fast (loop alone)
     - 60 us transients at ss, 125 C, wcs, 1.08 V and ff, -40 C, bcs,
       1.32 V
     - one each
     - 519.4 and 516.8 s
     - 1,036 s
   * - tune
     - two 40 us transients of the loop and the core, no logic
     - three corners
     - 120.2, 123.4 and 113.5 s
     - 357 s
   * - core (signoff/sasir_core.toml)
     - 17 ac sweeps of the extracted core, Magic's netlist as it is
     - three corners
     - 68.7, 68.0 and 70.5 s
     - 207 s
   * - clockphase
     - sasir_scres with the logic, clk_ref stopped in each of four phases
     - tt_1v20_27
     - 160.2 s
     - 160 s
   * - loop
     - operating point and ac runs at every code
     - three corners
     - 32.1 to 42.2 s
     - 115 s
   * - planted fault opamp_compensation
     - the loop bench on the patched copy
     - three corners
     - 37.4 to 38.9 s
     - 115 s
   * - lock
     - sasir_lock's thresholds from dc sweeps, its response and ripple from
       three short transients
     - three corners and ten samples
     - 5.5 to 7.3 s
     - 82 s
   * - noise
     - operating point and noise runs
     - three corners
     - 11.1 to 18.2 s
     - 45 s
   * - opamp, window, bias, replica
     - operating points, ac runs and short transients
     - 33, 3, 3 and 3 runs
     - 0.2 to 2.9 s
     - 23 s
   * - sum of the benches
     -
     -
     -
     - 8,754 s (2.43 hours)

The planted layout fault of signoff/sasir_core.toml runs no simulation (LVS
catches it), and the layout, the rule script, the extraction and the tests
took under a minute.

Against the last run on the schematic core (at the commit "Every bench that
sign-off runs logs its ngspice CPU time", 6,831 s for the benches) the
whole-IP benches cost 22 to 25% more, the loop and noise benches 60 to 70%
more, and the two crossing runs of the loop alone 76% more, although the
loop alone holds no core. The CPU time of a run rises with the load of the
machine: one irr run at tt_1v20_27 took 171 s alone and 220 s inside this CI
run, and cross_slow, with the core's extracted bus wiring on its gate load,
252 s alone and 519 s inside it (298 s inside the earlier CI run).

A second whole ``.ci/run``, on a fresh clone at the commit "One reader of the
configuration's cells, and the small-signal deck takes the core from the leaf
netlist like every other leaf" (no change to a circuit or a bench), printed
the same figures and took 23 min 47 s of wall time and 9,098 s of CPU time by
/usr/bin/time (2.53 hours), with 1,356 s for ``signoff run
signoff/sasir.toml``. Its benches' logs add up to 9,031 s: irr 3,346 s (13
runs), startup 1,838 s, psrr 1,828 s, clockstop 403 s, tune 369 s,
cross_slow and cross_fast 270 and 265 s, the core 172 s, clockphase 166 s,
loop 119 s, the planted fault 100 s, lock 82 s, noise 53 s and the rest 23 s.
The two runs differ by up to a factor of two for the same loop-alone run and
by 17% for the irr runs, so a single CI run's figures are good to about 20%
for the whole-IP benches and only to a factor of two for the loop-alone runs.
Both stay under the 3 hours of CPU that let CI land on a 2-core machine, the
second with 16% to spare.

A third whole ``.ci/run``, at the commit "Layout script: the weave's tracks
come from track_of alone ..." (the drawn geometry unchanged, point for
point), printed the same figures in 21 min 45 s of wall time and 8,326 s of
CPU time by /usr/bin/time.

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
