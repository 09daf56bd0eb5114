# SASIR

SASIR is a 2 MHz low-IF image-reject polyphase filter for the 433 MHz receiver of an automotive keyless-entry and tyre-pressure chip, on IHP SG13G2. Four NMOS source followers buffer the quadrature phases of the IF signal and drive a three-stage passive RC polyphase core with poles near 1.08, 1.73 and 2.77 MHz. Each core resistor is an rppd string in parallel with triode NMOS fingers on four gate buses, so one gate voltage, vtune, moves all poles together. A tuning loop servoes a replica of the last-stage resistor against a switched-capacitor resistor clocked at 8 MHz from the chip's 32 MHz reference, so the RC products follow the clock and a capacitor ratio. A two-bit coarse code, chosen by the control logic from a window comparator on vtune, switches how much triode width the gate voltage drives. A pair of source-degenerated PMOS differential pairs sums the filtered I and Q paths into one differential output.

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

The core (sasir_ppf) is drawn and extracted; every other block is still a schematic. Every figure below was printed by one `.ci/run` on a fresh clone at the commit "The core drawn and extracted", which ran `signoff run signoff/sasir.toml` and `signoff run signoff/sasir_core.toml`. The column "view" says what was simulated: "extracted core" means the whole IP with the core's extracted netlist (`make extracted`, see Layout) and every other block as a schematic; "core alone" means the extracted core by itself (Magic's netlist as it is); "schematic" means a block bench that does not contain the core; "loop alone" means sasir_tune, sasir_scres, the window, the lock pair, the bias and the logic with the core's gate load (bench/fixture/loop_alone.spice, schematic). All runs are in ngspice with the kit's models, the real switched capacitor, the logic in d_cosim, the aggressor and the bond wires. Small-signal figures (loop, noise) use the averaged switched capacitor at the operating point that a start-up transient reaches, so they are estimates. The extracted core carries almost none of its rppd bodies' capacitance to the substrate (see Layout), about 0.1 dB of the core's lowest rejection by an ideal chain-matrix estimate.

| figure | limit | tt_1v20_27 | ss_1v08_m40 | ff_1v32_125 | view | bench |
|---|---|---|---|---|---|---|
| image rejection, lowest 1 to 3 MHz | 40 dB min | 45.93 dB | 45.05 dB | 45.68 dB | extracted core | irr |
| image rejection at 2 MHz | 47 dB (stretch) | 49.36 dB | 48.91 dB | 48.95 dB | extracted core | irr |
| image rejection at 2 MHz, worst of 10 mismatch samples | 34 dB min | 48.06 dB | | | extracted core | irr |
| image rejection, lowest 1 to 3 MHz, worst of 10 samples | | 45.30 dB | | | extracted core | irr |
| image rejection of the core alone, lowest 1 to 3 MHz, last notch trimmed to 2.77 MHz | 40 dB min | 45.45 dB | 45.49 dB | 45.42 dB | core alone | core |
| passband gain, lowest and highest | -6 to 0 dB | -2.46, -1.55 dB | -1.81, -0.98 dB | -3.32, -2.29 dB | extracted core | irr |
| passband ripple | 1.5 dB max | 0.91 dB | 0.84 dB | 1.03 dB | extracted core | irr |
| supply rejection at 2.2 MHz, worst of 10 samples | 40 dB min | 65.2 dB | | | extracted core | psrr |
| input-referred noise, 1 to 3 MHz | 150 uVrms max | 63.4 uVrms | 56.2 uVrms | 73.5 uVrms | extracted core | noise |
| loop phase margin, lowest over the codes at which it regulates | 55 deg min | 67.1 deg | 70.4 deg | 67.1 deg | extracted core | loop |
| loop crossover, lowest and highest over those codes | 120 to 240 kHz | 179, 207 kHz | 189, 196 kHz | 158, 174 kHz | extracted core | loop |
| pole frequency within 1% of final after power-up | 50 us max | 6.60 us | 6.85 us | 6.86 us | extracted core | startup |
| bias start-up, within 5% | 10 us max | 1.42 us | 1.86 us | 1.21 us | extracted core | startup |
| bias loop phase margin | 55 deg min | 79.3 deg | 79.5 deg | 81.4 deg | schematic | bias |
| supply current | 1.4 mA max | 0.792 mA | | | extracted core | startup |
| coarse code, ready time | | 2, 24.4 us | 2, 24.5 us | 2, 24.5 us | extracted core | startup |
| coarse-code steps away from the final code | 0 | 0 | 0 | 0 | extracted core | startup |
| replica centre (A + M)/2 - S | 1 mV max | 0.13 mV | 0.09 mV | 0.95 mV | extracted core | startup |
| f C_sc R_rep of the loop, clocked, core as its load | 0.989 to 1.011 | 0.9979 | 1.0082 | 0.9957 | extracted core | tune |
| op-amp output NMOS margin at 0.12 V out | 0 mV min | -10.9 mV (missed) | +16.4 mV | -54.4 mV (missed) | schematic | opamp |
| retune after a 20 us clock stop | 50 us max | 10.11 us | | | loop alone | clockstop |
| ready low after clk_ref stops, worst of four phases | 1.5 us max | 0.72 us | | | schematic | clockphase |
| ss, 125 C, wcs, 1.08 V: code, settling | code 3, 50 us | 3, 17.0 us | | | loop alone | cross_slow |
| ff, -40 C, bcs, 1.32 V: code, settling | code 1, 50 us | 1, 10.05 us | | | loop alone | cross_fast |

On the schematic core (the same benches at the commit "Every bench that sign-off runs logs its ngspice CPU time") the lowest rejection was 45.95, 45.70 and 45.44 dB and the worst 2 MHz sample 48.35 dB. With the extracted core the lowest tone at ss_1v08_m40 is 3 MHz, 0.65 dB lower; the other figures moved by 0.3 dB or less. The tune bench (the loop clocked, with the core as its load and no logic) simulates the extracted core too, and the replica bench (one sasir_rtune3 alone) its schematic.

Ten seeds of the loop alone at tt_1v20_27 (`make spread`, schematic core load) give f C_sc R_rep with mean 0.9982, sigma 0.22% and range 0.9946 to 1.0019. `make crossings` runs every crossing of the specification's ranges; its results, failures too, were taken with the schematic core and are in the project's note "Crossings and the loop alone". The rows still missed (the op-amp's output at 0.12 V, and at the crossings the summing pairs' tail, the replica's centring and the op-amp's output) and the parts not built yet are listed in signoff/pending.

## Layout

`make layout` draws the core (sasir_ppf) with gdstk and the kit's PCells (layout/sasir_ppf.py, and layout/rtune.py for the three tunable resistors) into build/layout/sasir_ppf.gds, 418 by 271 um. Each phase is one row holding the three tunable resistors and the cap_cmim capacitors of the three stages (two 55.4 um units, one of 50.5 um and one of 32.4 um). A tunable resistor is its rppd string (2 by 22.94 um segments at a 3 um pitch, joined as a serpentine, with a dummy at each end tied to vss) below its triode rows, with ptap1 ties no more than 15 um apart. The I half (ip, in) and the Q half (qp, qn) are one cell placed twice, with a grounded Metal2 line between them. Every node that feeds another phase's capacitor runs in a vertical bus of four Metal3 traces between grounded shields. The traces move one track at every row, and the outer one crosses back on Metal4, so each phase spends the same length on every track and has the same neighbours. The gate buses g0 to g3 and vss run along every row on Metal2, and every port is labelled on metal in the top cell.

![The drawn core, drawn by make picture](doc/layout.png)

`signoff run signoff/sasir_core.toml` passes the kit's DRC, matches LVS (the resistor cells list their rppd segments as drawn) and judges the core's own row on Magic's extraction. Magic finds 4,014 fF of wiring, and the wiring capacitance of the four phases of each node agrees within 0.31% (inputs), 0.05% (after stage 1), 0.07% (after stage 2) and 0.03% (outputs). `make layout` also measures the kit's LU.b and wide-metal spacing rules with our own script (sasir/kitrules.py), which finds no violation. Magic puts each rppd body on a floating net of its own, so the extracted strings carry almost none of their distributed capacitance to the substrate; an ideal chain-matrix estimate puts its cost at about 0.1 dB of the core's lowest rejection. The whole-IP benches simulate `make extracted`, Magic's netlist with those floating nets tied to vss and the MOS fingers joined (2,946 fF of wiring kept), and one irr run at tt_1v20_27 on it took 171 s of CPU against 173 s with the schematic core of single-device strings.

## Ports

| port | type | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, shared with the digital baseband |
| in_ip, in_in | analog in | I phases, 0 and 180 degrees, common mode 0.75 V, up to 100 mV peak each |
| in_qp, in_qn | analog in | Q phases, 90 and 270 degrees; the wanted sideband has Q lagging I by 90 degrees |
| out_p, out_n | analog out | differential output, into 1 pF on each side in the benches |
| clk_ref | digital in | 32 MHz reference clock |
| en | digital in | high enables the IP; low resets the logic and powers down the bias |
| ready | digital out | high once the coarse code has held for 768 reference cycles and the loop is in lock (A within a few mV of H for 32 cycles); low while en or the clock is missing |

## Using it

The tools that the project needs are ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog (iverilog, and the libvvp that d_cosim loads), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt (gdstk and KLayout's Python module draw the core and run the kit's PCells), GNU make, and the sign-off command `signoff`, which runs KLayout, Magic and Netgen for the core's DRC, LVS and extraction. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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

CI runs `.ci/run`, which checks the tools, runs `make test`, builds the layout and the extracted core, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending.

## Repository

| folder | holds |
|---|---|
| spice/ | one hand-written subcircuit a file: sasir_follower, sasir_rtune1 to 3 (one tunable resistor a stage), sasir_ppf, sasir_sum, sasir_opamp (A2 and the reference amplifier), sasir_loopamp (A1, with its code-switched bias), sasir_scres, sasir_window, sasir_lock (the lock pair), sasir_tune, sasir_bias, sasir_ctrl (the d_cosim wrapper of the logic), sasir_top |
| rtl/ | sasir_ctrl.sv, the control logic |
| layout/ | the core's drawing script: sasir_ppf.py (placement, capacitors, woven buses, rails and pins), rtune.py (the three tunable resistors) and kit.py (layers and the kit's PCells) |
| bench/ | the whole-IP benches (irr, psrr, startup), the loop-alone benches (tuning, clockstop), block benches under bench/block/ (bias, clockphase, follower, lock, opamp, ppf_ac, sum, tune_replica, tune_tran, window), and the shared source, clock, rails, aggressor, schedule and small-signal stand-ins under bench/fixture/ |
| sasir/ | Python: kit set-up, gm/ID tables, chain matrix, budget, measurements and posts, the loop and noise benches (smallsignal), the bias loop's margin (biasloop), the code search's decisions (codes), the crossing and spread sweeps (crossing, spread), the simulation netlist of the extracted core (extraction) and the LU.b and wide-metal rule measurement (kitrules) |
| tests/ | pytest, tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | the project's notes "Design review", "Design notes", "Bench times" and "Crossings and the loop alone", and the picture of the core (layout.png, made by `make picture`) |
| signoff/ | the configurations of the whole IP (sasir.toml) and of the drawn core (sasir_core.toml), the copies of their limits, and the list of open items |

The whole `.ci/run` at the commit "The core drawn and extracted" took 22 min 18 s of wall time on 8 cores, and its benches used 8,754 s (2.43 hours) of CPU time by their own logs. Two later runs, at "One reader of the configuration's cells ..." and at the last code change ("Layout script: the weave's tracks come from track_of alone ..."), printed the same figures in 23 min 47 s and 9,098 s (2.53 hours), and in 21 min 45 s and 8,326 s. The time of each bench is in "Bench times".

## Status

The core is drawn, passes the kit's DRC and LVS, and every whole-IP bench simulates its extracted netlist; the other blocks are schematics. Every locked transistor row is met at the three sign-off corners except the op-amp's output margin at 0.12 V, and the coarse-code search steps only with the lock pair's consent. `signoff run signoff/sasir_core.toml` ends SIGNOFF PASS, and `signoff run signoff/sasir.toml` SIGNOFF OPEN. The Python model, the logic's own testbench and flow and the datasheet are not built yet, and the rows still missed are listed with their best figures in signoff/pending. The "Design review" note keeps the review of the plan with the run that covers each finding, and "Design notes" the design failures met so far.
