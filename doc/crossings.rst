Crossings and the loop alone
============================

The sign-off corners pair slow transistors with cold and high-resistance
passives, and fast ones with hot and low-resistance passives. The tuning loop
sees its hardest cases elsewhere, where the coarse code has to reach 0 or 3,
so every block is also run once at each crossing of the specification's
ranges. These runs are make targets outside CI, and their results are kept
here.

The tuning loop alone
---------------------

The coarse-code rows at the crossings and the clock-stop rows run in CI on the
tuning loop alone (bench/tuning.sp for start-up, bench/clockstop.sp for the
clock stop, both on bench/fixture/loop_alone.spice). It holds every block of
sasir_top that takes part in tuning, wired as there:

- sasir_tune with its lock pair, sasir_scres, sasir_window and sasir_bias,
- the logic through sasir_ctrl, in d_cosim,
- the four followers, driven through 2 kohm from the input common mode, so
  that S is set as in the whole IP,
- clk_ref through 50 ohm with 0.2 ns edges, and the shared rails with the
  aggressor.

The core and the summing pairs are left out. The core's gate load is placed
on the buses as one capacitor a bus, an estimate from the triode gate area of
the twelve core resistors (35.4, 35.4, 70.7 and 141.4 um2 on g0 to g3). An ac
run of the core with its buses at 0.82 V gave 11.7 fF/um2 at tt_1v20_27, 10.7
at ss_1v08_m40 and 12.4 at ff_1v32_125, so the buses carry 0.41, 0.41, 0.83
and 1.65 pF. The followers drive only the common-mode sense, which leaves
their DC level and so S unchanged, because no DC flows in the core.

The loop alone follows the whole IP closely. At tt_1v20_27 it settled in
10.6 us against 10.8 us, to the same vtune within 0.1 mV and the same replica
drop within 0.01 mV. At ss_1v08_125 both reached code 3, settled in 30.8 and
30.6 us and raised ready at 40.4 us.

The loop alone costs about 4.1 s of CPU time a simulated microsecond at
tt_1v20_27, against 7.3 s for the whole IP (see Bench times), because the
clock and aggressor edges still set its time steps.

Crossing benches in CI
----------------------

``cross_slow`` and ``cross_fast`` (sasir/crossing.py) set their own corner
with the kit's sections, run the loop alone from power-up for 60 us and take
the final values from 55 to 60 us.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - what it covers
   * - cross_slow
     - ss, 125 C, wcs, 1.08 V
     - the search steps up to code 3 and settles within 50 us
   * - cross_fast
     - ff, -40 C, bcs, 1.32 V
     - the search steps down to code 0 and settles within 50 us

The sweep
---------

``make crossings`` runs the shortest bench of each block once at each of
the sixteen crossings: slow and fast transistors, -40 and 125 C, 1.08 and
1.32 V, with the passives following the transistors (ss with wcs, ff with
bcs) and against them (ss with bcs, ff with wcs). The benches are follower,
sum, opamp, window, bias (with the reference loop's phase margin), the core's
ac bench ppf_ac, the replica's DC bench and the loop alone. Where the loop
alone ends at code 0 or 3, the whole IP's startup and irr benches follow at
that crossing, with the irr windows opened 3 us after the settling that the
loop alone showed there.

The sweep runs ``JOBS`` simulations at once (two unless set, and at most one a core), writes
every figure to build/crossings/results.csv and the main ones to
build/crossings/results.rst, and records a failed run with its reason rather
than stopping. ``CROSSINGS`` and ``BENCHES`` narrow it, for example::

    make crossings CROSSINGS=ss_1v08_125 BENCHES=opamp,bias

Crossing names follow the corners of sasir.kit: ``ff_1v32_m40`` is ff, 1.32 V,
-40 C with bcs passives, and ``ff_1v32_m40_rwcs_cwcs`` the same against wcs
passives.

Note that ppf_ac holds its buses at a fixed 0.824 V with code 2, and the
replica bench holds code 2, so at a crossing they show the blocks away from
the point that the loop would choose. Their figures there are not tuned
figures.

Results so far
--------------

The sweep has been run at two crossings, on the schematic. The other fourteen
have not been run yet.

.. list-table::
   :header-rows: 1

   * - bench
     - ss_1v08_125 (passives with)
     - ff_1v32_m40 (passives with)
   * - tuning, loop alone
     - code 3, settled 30.8 us, ready 40.4 us, no wrong-way step
     - code 1 (code 0 expected), settled 10.7 us, ready 32.4 us, no wrong-way step
   * - startup, whole IP
     - code 3, settled 30.6 us, bias 1.85 us, 0.667 mA
     - not run (code 1)
   * - irr, whole IP, windows from 34 us
     - lowest 43.6 dB, 48.0 dB at 2 MHz, gain -3.12 to -2.06 dB, ripple 1.06 dB
     - not run (code 1)
   * - bias
     - loop margin 83.2 deg, start 1.17 us
     - loop margin 75.7 deg, start 0.63 us
   * - opamp
     - output NMOS margin -51 mV at 0.12 V out
     - output NMOS margin +14 mV
   * - sum
     - tail margin -52 mV at 0.44 V common mode
     - tail margin +273 mV at 0.44 V common mode
   * - follower
     - sink margin 97 mV, gain 0.78
     - sink margin 219 mV, gain 0.83
   * - window
     - upper threshold 0.160 V below vdd, lower 0.366 V above S
     - upper 0.141 V below vdd, lower 0.300 V above S
   * - replica (code 2 held)
     - +1.02% against a zero-bias R3 copy, vtune 1.065 V
     - +0.28%, vtune 0.661 V

The misses here are the op-amp's output device at 0.12 V out (as at the
sign-off corners), the summing pairs' tail at the highest common mode at the
slow hot crossing, and code 1 where code 0 is expected at the fast cold one.

Mismatch spread of the loop
---------------------------

``make spread`` runs the tune bench (bench/block/tune_tran.sp) for ten fixed
seeds with the kit's mismatch sections at typical, and prints f C_sc R_rep of
each seed with its mean, sigma, lowest and highest. It keeps only the
bench's first transient, because the second one, with A2's current moved,
adds nothing to the spread. ``SEEDS`` and ``CORNER`` change the run, and the
figures are written to build/spread/CORNER.csv.
