# SASIR

SASIR is a 2 MHz low-IF image-reject polyphase filter for the 433 MHz receiver of an automotive keyless-entry and tyre-pressure chip, on IHP SG13G2. Four NMOS source followers buffer the quadrature phases of the IF signal and drive a three-stage passive RC polyphase core with poles near 1.08, 1.73 and 2.77 MHz. Each core resistor is an rppd string in parallel with triode NMOS fingers on four gate buses, so one gate voltage, vtune, moves all poles together. A tuning loop servoes a replica of the last-stage resistor against a switched-capacitor resistor clocked at 8 MHz from the chip's 32 MHz reference, so the RC products follow the clock and a capacitor ratio. A two-bit coarse code, chosen by the control logic from a window comparator on vtune, switches how much triode width the gate voltage drives. Two source-degenerated PMOS differential pairs, AC-coupled from the core's outputs and biased by the stage itself, sum the filtered I and Q paths into one differential output across shared rppd loads, whose level a common-mode loop on NMOS bleeds holds.

```
 in_ip ─┐ ┌─────────┐   ┌──────────────────────────┐   ┌──────────┐
 in_qp ─┼─┤followers├─┬─┤ polyphase core (3 stages)├───┤summing   ├── out_p
 in_in ─┼─┤ x4      │ │ │ R = rppd ∥ triode NMOS   │   │pairs     ├── out_n
 in_qn ─┘ └─────────┘ │ └────────────▲─────────────┘   └──────────┘
                      │ CM sense     │ gate buses g0..g3
                      │        ┌─────┴────┐  ┌────────┐  ┌─────────┐
                      └───────►│ tuning   │◄─┤ SC res ◄──┤ control ◄── clk_ref
                               │ loop     ├─►│ window ├─►│ logic   ◄── en
                               └──────────┘  └────────┘  └────┬────┘
                   bias (threshold-referenced, start-up) ──► all └── ready
```

## Results

The core (sasir_ppf) is drawn and extracted; every other block is a schematic. Every figure below was printed by one `.ci/run` on a fresh clone at the commit "Notes, review and README: the summing stage's two-tone check on transistors and the model bench's spread", which ran `signoff run signoff/sasir.toml` and `signoff run signoff/sasir_core.toml`, and the model's distributions by `make model` on the spread files of that run. The datasheet, doc/datasheet.md (`make datasheet`), holds every figure of that run with its limit, corner, view and status, and the plots; this table is its summary. The column "view" says what was simulated: "extracted core" means the whole IP with the core's extracted netlist (`make extracted`, see Layout) and every other block as a schematic; "core alone" means the extracted core by itself (Magic's netlist as it is); "schematic" means a block bench that does not contain the core; "loop alone" means sasir_tune, sasir_scres, the window, the lock pair, the bias and the logic with the core's gate load (bench/fixture/loop_alone.spice, schematic); "model" means the Python model on the spread file of its bench's block simulations; "RTL" and "routed logic" mean the logic in Icarus and after the OpenROAD flow. All ngspice runs use the kit's models, the real switched capacitor, the logic in d_cosim, the aggressor and the bond wires, except that small-signal figures (loop, noise, and the model bench's transistor ac) use the averaged switched capacitor at the operating point that a start-up transient reaches, so they are estimates. signoff prints "schematic" beside every figure of a models configuration, the whole-IP figures too; the view column and the datasheet say what each run simulated.

| figure | limit | tt_1v20_27 | ss_1v08_m40 | ff_1v32_125 | view | bench |
|---|---|---|---|---|---|---|
| image rejection, lowest 1 to 3 MHz | 40 dB min | 45.95 dB | 45.63 dB | 46.12 dB | extracted core | irr |
| image rejection at 2 MHz | 47 dB (stretch) | 49.04 dB | 48.28 dB | 49.15 dB | extracted core | irr |
| image rejection at 2 MHz, worst of 10 mismatch samples | 34 dB min | 48.47 dB | | | extracted core | irr |
| image rejection, lowest 1 to 3 MHz, worst of 10 samples | | 44.85 dB | | | extracted core | irr |
| image rejection of the core alone, lowest 1 to 3 MHz, last notch trimmed to 2.77 MHz | 40 dB min | 45.90 dB | 45.90 dB | 45.91 dB | core alone | core |
| passband gain, lowest and highest | -6 to 0 dB | -4.54, -4.38 dB | -4.11, -4.02 dB | -5.10, -4.80 dB | extracted core | irr |
| passband ripple | 1.5 dB max | 0.16 dB | 0.09 dB | 0.30 dB | extracted core | irr |
| supply rejection at 2.2 MHz, worst of 10 samples | 40 dB min | 54.3 dB | | | extracted core | psrr |
| input-referred noise, 1 to 3 MHz | 150 uVrms max | 114.2 uVrms | 100.4 uVrms | 133.0 uVrms | extracted core | noise |
| loop phase margin, lowest over the codes at which it regulates | 55 deg min | 67.1 deg | 70.3 deg | 67.2 deg | extracted core | loop |
| loop crossover, lowest and highest over those codes | 120 to 240 kHz | 191, 207 kHz | 192, 197 kHz | 158, 177 kHz | extracted core | loop |
| pole frequency within 1% of final after power-up | 50 us max | 6.57 us | 6.87 us | 6.78 us | extracted core | startup |
| bias start-up, within 5% | 10 us max | 1.42 us | 1.85 us | 1.21 us | extracted core | startup |
| bias loop phase margin | 55 deg min | 79.3 deg | 79.5 deg | 81.4 deg | schematic | bias |
| supply current | 1.4 mA max (at typical) | 1.286 mA | 1.184 mA | 1.298 mA | extracted core | startup |
| coarse code, ready time | | 2, 24.4 us | 2, 24.5 us | 2, 24.5 us | extracted core | startup |
| coarse-code steps away from the final code | 0 | 0 | 0 | 0 | extracted core | startup |
| replica centre (A + M)/2 - S | 1 mV max | 0.16 mV | 0.08 mV | 0.93 mV | extracted core | startup |
| f C_sc R_rep of the loop, clocked, core as its load | 0.989 to 1.011 | 0.9912 | 0.9941 | 0.9906 | extracted core | tune |
| last pole placed by the loop, from 2.77 MHz | 1% max (0.5% goal) | +0.05% | -0.19% | +0.18% | extracted core | model |
| last pole placed by the loop at code 3 (ss and ff, 125 C, wcs, 1.08 V) and code 1 (ff, -40 C, bcs, 1.32 V), worst | 1% max | +0.18%, +0.13% | | | extracted core | pole_code3, pole_code1 |
| code search's margin against cycling, four 1.08 V crossings, less 3 sigma of the window | 0 mV min | 38.4 mV | | | schematic | cycle |
| summing stage: least saturation margin over the two-tone swing, and its common-mode loop's phase margin, eight 1.08 V crossings | 0 mV min, 55 deg min | 18.7 mV, 74.2 deg | | | schematic | sumdc |
| last image notch at the placed pole; at code 3 and code 1 | 60 dB min | 87.0 dB; 82.0, 80.2 dB | 79.7 dB | 76.0 dB | extracted core | model, pole_code3, pole_code1 |
| R3's lag, C_s of G + jwC_s, furthest from zero over the phases and codes 1 to 3 | -10 to 10 fF | -0.96 fF | +5.70 fF | -4.12 fF | core alone | lag |
| op-amp output NMOS margin at 0.12 V out | 0 mV min | -10.9 mV (missed) | +16.4 mV | -54.4 mV (missed) | schematic | opamp |
| retune after a 20 us clock stop | 50 us max | 9.84 us | | | loop alone | clockstop |
| ready low after clk_ref stops, worst of four phases | 1.5 us max | 0.72 us | | | schematic | clockphase |
| ss, 125 C, wcs, 1.08 V: code, settling | code 3, 50 us | 3, 17.8 us | | | loop alone | cross_slow |
| ff, -40 C, bcs, 1.32 V: code, settling | code 1, 50 us | 1, 10.11 us | | | loop alone | cross_fast |
| model against transistors, lowest rejection 1 to 3 MHz | 3 dB max | 0.06 dB | 0.04 dB | 0.10 dB | model, extracted core | model |
| model, lowest rejection 1 to 3 MHz: nominal, worst of 2000 draws | 40 dB min | 46.02, 44.16 dB | 45.68, 43.44 dB | 46.24, 44.74 dB | model | model |
| model, rejection at 2 MHz: mean, worst of 2000 draws | 34 dB min | 48.96, 47.57 dB | 48.77, 46.92 dB | 49.11, 48.10 dB | model | model |
| model, IM3 of two 100 mV tones | -50 dBc (stretch) | -51.2 dBc | -43.4 dBc (missed) | -56.9 dBc | model | model |
| model, input-referred noise, 1 to 3 MHz | | 106.0 uVrms | 94.6 uVrms | 121.0 uVrms | model | model |
| model's sigma of the 2 MHz rejection over that of the whole IP's ac at 24 mismatch seeds | 0.65 to 1.6 | 1.04 | | | model, extracted core | model |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL | logic |
| flow: violations, worst setup and hold slack at the slow and fast corners with a 5% derate | 0, 0 ns min, 0 ns min | 0, 3.69 ns, 0.093 ns | | | routed logic | flow |

On the schematic core (the same benches at the commit "Every bench that sign-off runs logs its ngspice CPU time") the lowest rejection was 45.95, 45.70 and 45.44 dB and the worst 2 MHz sample 48.35 dB. With the extracted core the lowest tone at ss_1v08_m40 is 3 MHz, 0.65 dB lower; the other figures moved by 0.3 dB or less. The tune bench (the loop clocked, with the core as its load and no logic) simulates the extracted core too, and the replica bench (one sasir_rtune3 alone) its schematic.

The model bench (sasir/modelbench.py) simulates the blocks at each corner through the sign-off's header and netlist: the tunable resistors, capacitors and wiring of the extracted core, the followers and summing pairs (operating points, ac, dc sweeps and .noise), 32 mismatch copies of each block and 96 of each tunable resistor, a 13 us transient of the clocked loop for its RC error, 24 mismatch copies of the loop for its spread, and an ac of the whole IP at 24 mismatch seeds, whose sigma at 2 MHz the model's 2000 draws are held against (row model_spread). It writes the spread file, runs the model (sasir/model.py, a four-phase nodal analysis of the three stages with each element's own spread, the loop's error common to every pole, the followers' and summing pairs' gain, phase and noise, and their nonlinearity) and compares its band minimum with an ac of the whole IP at the code and gate voltage that the transient settled to. From the same transient it also gives the last pole that the loop places: the extracted core's last image notch at that code, gate voltage and S, against 2.77 MHz (sasir/pole.py, design note "Where the loop puts the last pole"); the benches pole_code3 and pole_code1 do the same at the crossings that end at codes 3 and 1. The model meets the stretch IM3 row at tt_1v20_27, where it is held, and misses it at ss_1v08_m40, where the followers' own distortion sets it (design notes "Intermodulation of the summing pairs" and "Summing stage levels against the passives").

The logic's testbench (tb/sasir_ctrl_tb.sv) drives rtl/sasir_ctrl.sv with a behavioural model of the analog side: vtune slewing and settling against the code, the window with its thresholds and hysteresis, the lock pair and the clock-presence flag. It checks the two phases, the search up and down from code 2 and pinned at 0 and 3, that no step is taken while the lock pair disagrees with the window, the decision timing, ready after the hold and only in lock, clock loss in each of the four phases, en low and the recovery from each. At an operating point that cycles between two codes the search steps at every decision and ready never rises; that is printed as the figure cycle_steps (11 steps in 100 us), not counted as a failure. The flow (flow/run.sh) runs the kit's stock OpenROAD-flow-scripts on the logic in a 150 um square die; its KLayout check reports only the whole-chip density rules, which a block without fill cannot meet and which the flow's report reader names and leaves to the chip (design note "Global density rules on the logic block").

The switched capacitor's switches are sized to settle at the slow hot corner, and C_sc is trimmed by 0.9% for the charge that the switches and the hold add, so f C_sc R_rep sits near 0.99 by design and the placed pole within 0.5% of 2.77 MHz. Ten seeds of the loop alone at tt_1v20_27 (`make spread`, extracted core load) give f C_sc R_rep with mean 0.9921, sigma 0.22% and range 0.9872 to 0.9949. `make crossings` runs every crossing of the specification's ranges; its results, failures too, were taken with the extracted core and are in the project's note "Crossings and the loop alone". The rows still missed (the op-amp's output at 0.12 V, and at the crossings the replica's centring and the op-amp's output) are listed in signoff/pending.

## Layout

`make layout` draws the core (sasir_ppf) with gdstk and the kit's PCells (layout/sasir_ppf.py, and layout/rtune.py for the three tunable resistors) into build/layout/sasir_ppf.gds, 418 by 271 um. Each phase is one row holding the three tunable resistors and the cap_cmim capacitors of the three stages (two 55.4 um units, one of 50.5 um and one of 32.5 um). A tunable resistor is its rppd string (2 by 22.94 um segments at a 3 um pitch, joined as a serpentine, with a dummy at each end tied to vss) below its triode rows, with ptap1 ties no more than 15 um apart. Each R3 also carries three small cap_cmim across it, one fixed and two switched onto it by devices on g2 and g3, which cancel the lag of the capacitance spread along its rppd bodies and triode channels (design note "Shallow last notch at code 3"). The rows run ip, qp, qn, in from the bottom, so the I pair and the Q pair share one centroid and a linear gradient across the core does not become an I/Q imbalance to first order (design note "Row order against a gradient"). Two rows make one cell, placed twice, with a grounded Metal2 line between them. Every node that feeds another phase's capacitor runs in a vertical bus of four Metal3 traces between grounded shields. The traces move one track at every row, and the outer one crosses back on Metal4, so each phase spends the same length on every track and has the same neighbours. The gate buses g0 to g3 and vss run along every row on Metal2, and every port is labelled on metal in the top cell.

![The drawn core, drawn by make picture](doc/layout.png)

`signoff run signoff/sasir_core.toml` passes the kit's DRC, matches LVS (the resistor cells list their rppd segments as drawn) and judges the core's own row on Magic's extraction. Magic finds 4,102 fF of wiring, and the wiring capacitance of the four phases of each node agrees within 0.22% (inputs), 0.10% (after stage 1), 0.08% (after stage 2) and 0.02% (outputs). `make layout` also measures the kit's LU.b and wide-metal spacing rules with our own script (sasir/kitrules.py), which finds no violation. The kit's rppd model carries its own poly-to-body capacitance (about 2.8 fF at each end of a 2 by 22.94 um segment) to its third terminal. Magic puts that terminal of each segment on a floating net of its own, held by its 6 fF to the substrate, so in Magic's raw netlist, on which the core's own row is judged, the model's capacitance sits in series with Magic's and about half of it is seen. The whole-IP benches simulate `make extracted`, Magic's netlist with those body nets tied to vss, so the model's full body capacitance is kept there, and the MOS fingers joined (3,035 fF of wiring kept). Before R3 was compensated, one irr run at tt_1v20_27 on it took 171 s of CPU against 173 s with the schematic core of single-device strings.

## Ports

| port | type | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, shared with the digital baseband |
| in_ip, in_in | analog in | I phases, 0 and 180 degrees, common mode 0.75 V, up to 100 mV peak each |
| in_qp, in_qn | analog in | Q phases, 90 and 270 degrees; the wanted sideband has Q lagging I by 90 degrees |
| out_p, out_n | analog out | differential output, into 1 pF on each side in the benches; the passband gain is out_p - out_n over in_ip - in_in at the pins, for the wanted sideband |
| clk_ref | digital in | 32 MHz reference clock |
| en | digital in | high enables the IP; low resets the logic and powers down the bias |
| ready | digital out | high once the coarse code has held for 768 reference cycles and the loop is in lock (A within a few mV of H for 32 cycles); low while en or the clock is missing |

## Using it

The tools that the project needs are ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog (iverilog, and the libvvp that d_cosim loads), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt (gdstk and KLayout's Python module draw the core and run the kit's PCells, numpy and scipy carry the model, matplotlib draws the datasheet's plots), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys, OpenROAD and KLayout for the logic's flow, GNU make, and the sign-off command `signoff`, which runs KLayout, Magic and Netgen for the core's DRC, LVS and extraction. numba is installed with the other packages but the model does not use it, because its 2000 draws take under a second in numpy. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the set-up on a fresh machine (they install the Python packages first):

```
make signoff   # the whole sign-off: the core's layout, then signoff run on signoff/sasir_core.toml and signoff/sasir.toml
make test      # the tests (pytest)
```

Other targets:

| target | what it does |
|---|---|
| `make tables CORNER=tt_1v20_27` | gm/ID and triode tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice, under build/tables/CORNER |
| `make budget` | the image-rejection budget: per-stage gain and phase error from the chain matrix, random element errors, the tuning loop's random and systematic parts, the rppd-only RC over passive corners and temperature, and the switched-capacitor charge-sharing term |
| `make rtl` | compiles rtl/sasir_ctrl.sv for d_cosim |
| `make layout` | draws the core into build/layout/sasir_ppf.gds and measures LU.b and the wide-metal spacing rules on it |
| `make extracted` | extracts the core (`signoff extract`) and writes the netlist that the whole-IP benches simulate, build/extracted/sasir_ppf.joined.spice |
| `make picture` | draws the core again and renders doc/layout.png |
| `make bench BENCH=irr CORNER=tt_1v20_27` | one bench at one corner, no mismatch samples |
| `make crossings` | each block's shortest bench once at every crossing of the specification's ranges, and the whole-IP irr and start-up where the code reaches 3 |
| `make spread` | f C_sc R_rep of the loop alone over ten fixed seeds at tt_1v20_27 |
| `make model SEEDS=2000 CORNER=tt_1v20_27` | the model's distribution of image rejection (band minimum and at 2 MHz: mean, sigma, worst draw and 0.1% point), its input-referred noise and the IM3 of two 100 mV tones, into build/model/CORNER (summary.json, draws.csv). It first writes a spread file with the model bench's block simulations at CORNER (`python3 -m sasir.modelbench spreads CORNER FOLDER`); `SPREADS=build/signoff/sasir/spec/model/CORNER/spreads.json` takes the spread file of a sign-off run instead, and `GRADIENT=1` adds the rejection under a linear gradient of 1%/mm in R and C across the core's rows, for every row order |
| `make twotone CORNER=tt_1v20_27` | the transistor two-tone check of the model's IM3: followers, extracted core and summing stage with two tones of `AMP` (0.1 V) on every pin, at the code and gate voltage of a spread file (`SPREADS`, or one written first), against the model on the same file |
| `make logicbench` | the logic's self-checking testbench and reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the logic, slow and fast corners with a 5% derate, into build/flow |
| `make datasheet` | doc/datasheet.md and its plots (`make plots`) from the last `make signoff` and `make model` |

CI runs `.ci/run`, which checks the tools, runs `make test`, builds the layout and the extracted core, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending.

## Repository

| folder | holds |
|---|---|
| spice/ | one hand-written subcircuit a file: sasir_follower, sasir_rtune1 to 3 (one tunable resistor a stage), sasir_ppf, sasir_sum, sasir_opamp (A2 and the reference amplifier), sasir_loopamp (A1, with its code-switched bias), sasir_scres, sasir_window, sasir_lock (the lock pair), sasir_tune, sasir_bias, sasir_ctrl (the d_cosim wrapper of the logic), sasir_top |
| rtl/ | sasir_ctrl.sv, the control logic |
| tb/ | the logic's self-checking testbench (sasir_ctrl_tb.sv, with a behavioural model of the analog side), its reset test and the script that runs both |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and run script of the logic |
| layout/ | the core's drawing script: sasir_ppf.py (placement, capacitors, woven buses, rails and pins), rtune.py (the three tunable resistors) and kit.py (layers and the kit's PCells) |
| bench/ | the whole-IP benches (irr, psrr, startup), the model bench's tune and two-tone decks under bench/model/, the loop-alone benches (tuning, clockstop), block benches under bench/block/ (bias, clockphase, follower, lock, opamp, ppf_ac, sum, tune_replica, tune_tran, window), and the shared source, clock, rails, aggressor, schedule and small-signal stand-ins under bench/fixture/ |
| sasir/ | Python: kit set-up, gm/ID tables, chain matrix, budget, measurements and posts, the loop and noise benches with the shared deck and netlist helpers (smallsignal), the bias loop's margin (biasloop), the code search's decisions (codes) and its margin against cycling (cycle), the summing stage's saturation over the swing (sumdc), the placed pole, the clocked loop's tune transient and the tunable resistors' lag (pole), the crossing and spread sweeps (crossing, spread), the simulation netlist of the extracted core (extraction), the LU.b and wide-metal rule measurement (kitrules), the model (model) and its bench (modelbench), the flow's report reader (flowreport), and the datasheet, its plots and the readers of the runs that they share (datasheet, plots, runs). No module imports one that imports it (tests/test_imports.py) |
| tests/ | pytest, tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | the datasheet (datasheet.md and its plots, made by `make datasheet`), the project's notes "Design review", "Design notes", "Bench times" and "Crossings and the loop alone", and the picture of the core (layout.png, made by `make picture`) |
| signoff/ | the configurations of the whole IP (sasir.toml) and of the drawn core (sasir_core.toml), the copies of their limits, and the list of open items |

The whole `.ci/run` at the commit named above took 29 min 49 s of wall time on 8 cores and 10,517 s (2.92 hours) of CPU time by /usr/bin/time (user 10,413 s, system 104 s), under the 3 CPU-hours that it must keep to on this machine. Earlier runs of nearly the same benches took 8,163 to 12,939 s, so the machine's own speed moves a run by half. A later run of the same benches, at the commit "Ports: the out_p, out_n row states the passband gain's input", was green but took 1 h 04 min 47 s and 24,258 s (6.74 hours) of CPU time, over the 3 hours, on a machine on which every bench cost 1.8 to 2.7 times as much. The time of each bench is in "Bench times".

## Status

The core is drawn, passes the kit's DRC and LVS, and every whole-IP bench simulates its extracted netlist; the other blocks are schematics. Every row of the specification is built and runs in CI: the transistor rows, the model's agreement with the transistors, the logic's testbench and reset test, and the flow's violations and slack. Every locked row is met at the three sign-off corners. The stretch row on the model's IM3 is met at tt_1v20_27, where it is held (-51.2 dBc against -50 dBc, -56.4 dBc on transistors by `make twotone`), and printed as missed at ss_1v08_m40 (-43.4 dBc), where the followers set it. Of the project's own rows only the op-amp's output margin at 0.12 V is missed; it is recorded as out of reach after three attempts (doc/attempts), and in the loop A2's output sits at 0.24 V or more with 118 mV of margin. The loop's placed pole lies within 0.5% of 2.77 MHz at the sign-off corners and at the code-3 and code-1 crossings, the code search keeps 38.4 mV of margin against cycling, and the summing stage stays saturated over the two-tone swing at every 1.08 V crossing (18.7 mV). R3's lag is cancelled at every code (within 6 fF on the extracted core), so the last notch is 76 dB or deeper at the sign-off corners and the code-3 and code-1 crossings. The four planted faults (the op-amp's compensation and the switched capacitor's size in circuits, a short resistor string in the layout, the lock qualifiers exchanged in the logic) are each caught. `signoff run signoff/sasir_core.toml` ends SIGNOFF PASS, and `signoff run signoff/sasir.toml` SIGNOFF OPEN, with the rows still missed listed with their best figures in signoff/pending. The "Design review" note keeps the review of the plan with the run that covers each finding, and "Design notes" the design failures met so far.
