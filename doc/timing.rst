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

Every transient deck ends with a line that reads the ngspice process's own
CPU time (user and system, all threads, d_cosim included) from /proc through
bench/fixture/cputime.sh, and its post prints it as the figure ``cpu_s``. The
crossing benches take their child's CPU time from ``wait4``. ngspice's
``rusage time`` is also in each log, but it gives the analysis's elapsed
time, which ran 3 to 7% above the CPU time while other simulations shared
the machine. The figures below are the CPU time of ``signoff sim`` with one
run and one thread, read with /usr/bin/time, so they include about a second
of the tool's own work.

Single runs
-----------

All runs were made on the schematic, with the aggressor, on a shared 8-core
machine with no more runs than cores.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - corner
     - CPU time
     - a simulated us
   * - irr
     - 22 us transient (windows open at 12 us)
     - tt_1v20_27
     - 161 s
     - 7.3 s
   * - irr
     - 22 us transient
     - ss_1v08_m40
     - 190 s
     - 8.6 s
   * - irr
     - 28 us transient (windows open at 18 us)
     - ff_1v32_125
     - 230 s
     - 8.2 s
   * - psrr
     - 17 us transient (window opens at 12 us)
     - tt_1v20_27, two mismatch samples
     - 122 s each
     - 7.1 s
   * - startup
     - 60 us transient
     - tt_1v20_27
     - 429 s
     - 7.2 s
   * - startup
     - 60 us transient
     - ss_1v08_m40
     - 468 s
     - 7.8 s
   * - startup
     - 60 us transient
     - ff_1v32_125
     - 467 s
     - 7.8 s
   * - clockstop (loop alone)
     - 103 us transient, clock stopped from 28 to 48 us
     - tt_1v20_27
     - 418 s
     - 4.1 s
   * - cross_slow (loop alone)
     - 60 us transient
     - ss, 125 C, wcs, 1.08 V
     - 278 s
     - 4.6 s
   * - cross_fast (loop alone)
     - 60 us transient
     - ff, -40 C, bcs, 1.32 V
     - 277 s
     - 4.6 s
   * - tune
     - two 40 us transients of the loop and the core, no logic
     - tt_1v20_27
     - 219 s
     - 2.7 s
   * - tune
     - the same
     - ff_1v32_125
     - 200 s
     - 2.5 s
   * - replica, opamp, bias
     - operating points, ac runs and a short transient
     - tt_1v20_27
     - 1.2 to 2.4 s each
     -

The loop alone costs 4.1 s a microsecond at tt_1v20_27 against 7.3 s for the
whole IP, 0.56 times as much. The same run took up to 20% more CPU time while
other simulations shared the machine (psrr 146 s against 122 s a run), so the
figures are good to about that.

Whole sign-off
--------------

A whole sign-off makes 13 irr runs (three corners and ten mismatch samples at
tt_1v20_27), 10 psrr runs (mismatch samples), 3 startup runs, one clockstop
run, the two crossing runs, three runs each of the tune, replica, opamp,
bias, loop and noise benches, and the planted fault's three loop runs.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU time a run
     - CPU time
   * - irr
     - 11 at tt_1v20_27, 1 at ss_1v08_m40, 1 at ff_1v32_125
     - 161, 190 and 230 s
     - 2,193 s
   * - psrr
     - 10
     - 121 s
     - 1,210 s
   * - startup
     - 3
     - 429, 468 and 467 s
     - 1,364 s
   * - clockstop
     - 1
     - 418 s
     - 418 s
   * - cross_slow, cross_fast
     - 2
     - 278 s
     - 555 s
   * - tune
     - 3
     - 219, 210 and 200 s (ss estimated)
     - 629 s
   * - replica, opamp, bias
     - 9
     - 1.2 to 2.4 s
     - 16 s
   * - loop, noise, and the fault's loop runs
     - 9
     - about 5 s (estimate for an operating point and ac runs)
     - 45 s
   * - total
     -
     -
     - 6,430 s (1.8 hours)

The whole-IP benches (irr, psrr and startup) make up 74% of it. With
segmented rppd strings, as the extracted core will have, a whole-IP
microsecond costs 1.34 times as much. Applied to those benches and to the
tune bench, which also simulates the core, the total becomes about
8,270 s (2.3 hours), under the 3 hours that let CI land on a 2-core
machine within its 120 minutes.

Measured and estimated
----------------------

The single runs in the first table were measured with the decks as they are
now. The eleven irr runs at tt_1v20_27 (nominal and ten samples) took 1,773 s
in one ``signoff sim`` with two runs at a time, and the ten psrr samples
1,210 s. The tune bench was timed at tt_1v20_27 and ff_1v32_125, and its ss
run is the mean of the two. The loop and noise benches and the planted fault
were not timed. Their figure assumes an operating point and ac runs without
a start-up transient, as finding R1 of the Design review asks. With the 30 us
start-up transient that they run now, each of the nine runs would cost about
220 s more. No whole ``signoff run`` has been timed with these benches.
