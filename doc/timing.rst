Bench times
===========

Every whole-IP transient runs the real switched capacitor, the logic in
d_cosim, the clock with 0.2 ns edges and the aggressor. Its cost is set by
the number of time points at the clock edges (about 2,000 a microsecond) and
by the PSP evaluation of 230 MOS devices at each point. One ngspice thread
simulates about one microsecond of the whole IP in 11 to 12 s of CPU time,
with trap integration, reltol = 1e-3 and ``set xtrtol=7``.

Single runs
-----------

The figures below are CPU times of one ngspice run, read from the runs of
``signoff sim`` at the corner given. They hold when no more runs than cores
share the machine.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated
     - corner
     - CPU time
   * - irr
     - 62 us transient
     - tt_1v20_27
     - 12 min (one run beside one psrr run on 8 cores)
   * - psrr
     - 60 us transient
     - tt_1v20_27
     - 12 min (the same pair of runs)
   * - startup
     - 100 us transient
     - tt_1v20_27
     - 19.5 min
   * - clockstop
     - 140 us transient
     - tt_1v20_27
     - about 27 min
   * - loop, noise
     - 30 us transient, then .ac or .noise
     - tt_1v20_27
     - about 6 min each; the small-signal part takes 3 to 5 s
   * - cross_slow, cross_fast
     - 100 us transient
     - own crossings
     - about 20 min each

Whole run
---------

A whole sign-off holds 13 irr runs, 10 psrr runs, 3 startup runs, one
clockstop run, 6 loop and noise runs, 2 crossing runs, the tune, replica and
op-amp block benches at three corners, and the planted fault's 3 loop runs.
That is about 7.5 hours of CPU time, so about an hour on 8 cores, three
times the 20-minute aim. The aim is listed as open in signoff/pending.

The first run of .ci/run on a fresh clone spent 3,324 s (55 min) in the spec
check on 8 cores. In that run the loop, noise and crossing benches ran without
their logic (see the design notes), so their share was a little short. The run
was stopped during the fault check, so the time of a whole run with its fault
is not measured yet; the loop fault adds three loop runs, about 6 min on free
cores.
