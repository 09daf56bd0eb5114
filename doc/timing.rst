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
HOME, on the 8-core machine, at the commit
"Every bench that sign-off runs logs its ngspice CPU time". The whole
``.ci/run`` took 16 min 46 s of wall time and 6,865 s of CPU time (user
6,795 s, system 70 s, read with /usr/bin/time), 1.91 hours. ``signoff run
signoff/sasir.toml`` itself took 1,003 s of wall time, under the 20 minutes
that the whole run must keep on 8 cores. The CPU time of each bench below is
the sum of the ``cpu_s`` figures of its runs (the ngspice CPU time where a
run's post does not print one), read from the run's logs under
build/signoff/sasir.

All runs are on the schematic, with the aggressor on the shared rails.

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
     - 172.6 s at tt_1v20_27, 184.1 s at ss_1v08_m40, 231.1 s at
       ff_1v32_125, 167 to 178 s a sample
     - 2,309 s
   * - psrr
     - 17 us transient (window opens at 12 us)
     - ten mismatch samples at tt_1v20_27
     - 123.3 to 133.4 s
     - 1,301 s
   * - startup
     - 60 us transient
     - three corners
     - 465.5, 485.3 and 499.4 s (tt, ss, ff)
     - 1,450 s
   * - clockstop (loop alone)
     - 103 us transient, clock stopped from 28 to 48 us
     - tt_1v20_27
     - 443.2 s
     - 443 s
   * - cross_slow, cross_fast (loop alone)
     - 60 us transients at ss, 125 C, wcs, 1.08 V and ff, -40 C, bcs,
       1.32 V
     - one each
     - 297.6 and 290.4 s
     - 588 s
   * - tune
     - two 40 us transients of the loop and the core, no logic
     - three corners
     - 96.3, 103.2 and 91.1 s
     - 291 s
   * - clockphase
     - sasir_scres with the logic, clk_ref stopped in each of four phases
     - tt_1v20_27
     - 177.5 s
     - 177 s
   * - lock
     - sasir_lock's thresholds from dc sweeps, its response and ripple from
       three short transients
     - three corners and ten samples
     - 6.5 to 8.6 s
     - 93 s
   * - loop
     - operating point and ac runs at every code
     - three corners
     - 16.5 to 25.3 s
     - 67 s
   * - planted fault opamp_compensation
     - the loop bench on the patched copy
     - three corners
     - 14.7 to 22.8 s
     - 60 s
   * - noise
     - operating point and noise runs
     - three corners
     - 6.8 to 10.9 s
     - 28 s
   * - opamp, window, bias, replica
     - operating points, ac runs and short transients
     - 33, 3, 3 and 3 runs
     - 0.2 to 2.9 s
     - 23 s
   * - sum of the benches
     -
     -
     -
     - 6,831 s
   * - whole ``.ci/run`` (tests, build and the tool's own work included)
     -
     -
     -
     - 6,865 s (1.91 hours)

One irr run at typical (tt_1v20_27) costs 172.6 s of CPU time and one psrr
run at typical 123 to 133 s. An earlier whole ``.ci/run`` of the same
benches, one commit before, took 5,940 s of CPU time and 14 min 50 s of wall
time; the same runs vary by up to 15% with the load of the machine, so the
figures are good to about that.

The whole-IP benches (irr, psrr and startup) make up 74% of the CPU time.
In the same run the loop alone cost 4.30 s a simulated microsecond
(clockstop, 443.2 s for 103 us) against 7.85 s for the whole IP (irr at
tt_1v20_27, 172.6 s for 22 us), 0.55 times as much.

Segmented strings
-----------------

The drawn core will list its rppd strings segment by segment (8, 12 and 18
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
   * - one device a string (as committed)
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
parasitic capacitance and wire resistance to the core, which this estimate
does not include; no extracted core exists yet.
