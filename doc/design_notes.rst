Design notes
============

Each note records one design failure met while building SASIR: what was seen,
why, what was changed and the run that showed it.

Bias loop ringing
-----------------

- Symptom: the threshold-referenced bias oscillated with a period of about 2 us after start-up.
- Cause: the loop through the V_GS reference (xm1), its follower (xm2) and the PMOS mirror had no dominant pole.
- Fix: a 2 pF cap_cmim on node drive sets the dominant pole. A kick into drive no longer rings at any of the three corners.
- Run: bench/block/bias.sp, transient at tt_1v20_27, then at ss_1v08_m40 and ff_1v32_125.

Wide single-finger PMOS
-----------------------

- Symptom: an 80 um summing-pair PMOS drawn as one finger showed a threshold of 0.59 V instead of 0.37 V.
- Cause: the kit's model carries a strong width dependence for very wide fingers.
- Fix: no finger is wider than 10 um. The pairs are 80 um in 16 fingers.
- Run: bench/block/sum.sp at tt_1v20_27.

Triode widths that do not track over corners
--------------------------------------------

- Symptom: with triode widths scaled 9 : 6 : 4 as single devices, the outer poles of the core moved 1.8% apart at ss_1v08_m40 and the lowest rejection fell to 44.0 dB.
- Cause: the kit's corners move narrow and wide devices apart. A 0.28 um device conducts 0.93 times as much as a 0.63 um one at ss and 1.13 times at ff, for the same gate voltage.
- Fix: every triode finger is 0.17 um by 4 um. The stages differ only in finger count and series stacking (R1: 3 fingers, 2 in series; R2: 1 finger; R3: 2 fingers, 3 in series), so R1, R2 and R3 keep their ratio at every corner.
- Run: bench/block/ppf_ac.sp at tt_1v20_27, ss_1v08_m40 and ff_1v32_125 (lowest rejection 45.9, 46.0 and 45.7 dB after the fix, schematic, ideal gate drive).

One tunable resistor cell for three stages
------------------------------------------

- Symptom: the first whole-IP start-up run stopped with "device already exists" in the core.
- Cause: the tunable resistor chose its stage with .if blocks on a subcircuit parameter. The sign-off tool rewrites the cells it is given and does not keep the bodies of .if blocks in place, so every variant was instantiated at once.
- Fix: one cell a stage, sasir_rtune1, sasir_rtune2 and sasir_rtune3, each without conditionals.
- Run: signoff sim signoff/sasir.toml startup --corner tt_1v20_27 --samples 0.

Whole-IP transient too slow for sign-off
----------------------------------------

- Symptom: the whole IP simulated at 87 s of CPU time for each microsecond, so one irr run would take 90 minutes.
- Cause: ngspice lowers trtol to 1 whenever XSPICE devices are present, the decks asked for reltol = 1e-4, and every rppd segment was its own device (184 of them).
- Fix: `set xtrtol=7` restores the default truncation tolerance, the decks use reltol = 1e-3, and each resistor string is simulated as one rppd device whose length adds 0.268 um for each joint, which matches the segments in series within 0.01% at typical. The rate fell to about 15 s for each microsecond.
- Run: 2 us and 10 us cuts of bench/startup.sp at tt_1v20_27, runs of the same netlist outside signoff.

Passband gain above 0 dB
------------------------

- Symptom: the first irr run at tt_1v20_27 gave a wanted-sideband gain of +1.5 to +2.4 dB, above the specification's 0 dB ceiling, with 46.0 dB of rejection.
- Cause: each summing pair was set to 0 dB, and summing I with Q adds 3 dB, more than the followers and the core lose.
- Fix: the degeneration of each pair rose from 4.9 to 9.1 kohm, about 4 dB less gain a pair.
- Run: signoff sim signoff/sasir.toml irr --corner tt_1v20_27 --samples 0.

Reference amplifier margin
--------------------------

- Symptom: with a Tian probe at A2's output, the loop bench found 51.6 degrees of phase margin at tt_1v20_27 (code 2), against 71 degrees at A1's output.
- Cause: A2 runs in near-unity feedback through the replica, so it crosses near 450 kHz, close to the op-amp's output pole, and the 8 kohm nulling resistor put its zero too far out to help.
- Fix: a 30 kohm nulling resistor moves the zero into the left half plane near 0.6 MHz. A2's margin became 81 degrees at tt, and the lowest margin of either amplifier over the three corners and codes 2 and 3 is 68 degrees.
- Run: the small-signal part of the loop bench at tt_1v20_27, ss_1v08_m40 and ff_1v32_125, with codes 2 and 3.

Control lines that ngspice reads as redirection
-----------------------------------------------

- Symptom: the loop and noise benches stopped with "ambiguous output redirect" after their start-up transient.
- Cause: a ``>`` inside a ``let`` of the .control section is taken as an output redirection.
- Fix: comparisons use ``gt``, and the last point of a vector is taken through an index variable.
- Run: signoff sim signoff/sasir.toml loop --corner tt_1v20_27 --samples 0.

Logic missing in the command benches of a fresh clone
-----------------------------------------------------

- Symptom: in the first run of .ci/run on a fresh clone, the loop, noise and crossing benches found vtune at 0 V and no ready, and the loop bench reported that its gain never crosses unity.
- Cause: ngspice lower-cases the d_cosim path, and the clone's folder name held capitals, so Icarus could not open the compiled logic. The benches' own error check did not look for "Unable to open", so the transient went on without logic.
- Fix: the command benches link the compiled logic into each run folder under a lower-case name, and treat "Unable to open" and mismatched co-simulator port counts as errors. The plain decks were not affected, because signoff links the logic into their run folders itself.
- Run: .ci/run on a fresh clone under /tmp with an empty HOME; the start-up transient of the loop bench rerun outside signoff from a clone under /tmp/UpCase.
