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

All figures are from the schematic (no layout is drawn yet), simulated in ngspice with the kit's models, the real switched capacitor, the logic in d_cosim, the aggressor and the bond wires. They were printed by one `signoff run signoff/sasir.toml`, made by `.ci/run` on a fresh clone at the commit "Every bench that sign-off runs logs its ngspice CPU time". Small-signal figures (loop, noise) use the averaged switched capacitor at the operating point that a start-up transient reaches, so they are estimates. The clock-stop and crossing rows run on the loop alone (sasir_tune, sasir_scres, the window, the lock pair, the bias and the logic, with the core's gate load).

| figure | limit | tt_1v20_27 | ss_1v08_m40 | ff_1v32_125 | bench |
|---|---|---|---|---|---|
| image rejection, lowest 1 to 3 MHz | 40 dB min | 45.95 dB | 45.70 dB | 45.44 dB | irr |
| image rejection at 2 MHz | 47 dB (stretch) | 49.39 dB | 48.91 dB | 49.06 dB | irr |
| image rejection at 2 MHz, worst of 10 mismatch samples | 34 dB min | 48.35 dB | | | irr |
| image rejection, lowest 1 to 3 MHz, worst of 10 samples | | 44.98 dB | | | irr |
| passband gain, lowest and highest | -6 to 0 dB | -2.23, -1.41 dB | -1.61, -0.85 dB | -3.07, -2.14 dB | irr |
| passband ripple | 1.5 dB max | 0.83 dB | 0.76 dB | 0.93 dB | irr |
| supply rejection at 2.2 MHz, worst of 10 samples | 40 dB min | 65.4 dB | | | psrr |
| input-referred noise, 1 to 3 MHz | 150 uVrms max | 62.1 uVrms | 55.2 uVrms | 72.0 uVrms | noise |
| loop phase margin, lowest over the codes at which it regulates | 55 deg min | 67.4 deg | 70.7 deg | 67.3 deg | loop |
| loop crossover, lowest and highest over those codes | 120 to 240 kHz | 179, 207 kHz | 189, 197 kHz | 158, 174 kHz | loop |
| pole frequency within 1% of final after power-up | 50 us max | 6.60 us | 5.83 us | 6.86 us | startup |
| bias start-up, within 5% | 10 us max | 1.42 us | 1.85 us | 1.21 us | startup |
| bias loop phase margin | 55 deg min | 79.3 deg | 79.5 deg | 81.4 deg | bias |
| supply current | 1.4 mA max | 0.792 mA | | | startup |
| coarse code, ready time | | 2, 24.4 us | 2, 24.5 us | 2, 24.5 us | startup |
| coarse-code steps away from the final code | 0 | 0 | 0 | 0 | startup |
| replica centre (A + M)/2 - S | 1 mV max | 0.13 mV | 0.09 mV | 0.95 mV | startup |
| f C_sc R_rep of the loop alone | 0.989 to 1.011 | 0.9979 | 1.0082 | 0.9957 | tune |
| op-amp output NMOS margin at 0.12 V out | 0 mV min | -10.9 mV (missed) | +16.4 mV | -54.4 mV (missed) | opamp |
| retune after a 20 us clock stop (loop alone) | 50 us max | 10.06 us | | | clockstop |
| ready low after clk_ref stops, worst of four phases | 1.5 us max | 0.72 us | | | clockphase |
| ss, 125 C, wcs, 1.08 V (loop alone): code, settling | code 3, 50 us | 3, 17.0 us | | | cross_slow |
| ff, -40 C, bcs, 1.32 V (loop alone): code, settling | code 1, 50 us | 1, 10.0 us | | | cross_fast |

Ten seeds of the loop alone at tt_1v20_27 (`make spread`) give f C_sc R_rep with mean 0.9982, sigma 0.22% and range 0.9946 to 1.0019. `make crossings` runs every crossing of the specification's ranges; its results, failures too, are in the project's note "Crossings and the loop alone". The rows still missed (the op-amp's output at 0.12 V, and at the crossings the summing pairs' tail, the replica's centring and the op-amp's output) and the parts not built yet are listed in signoff/pending.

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

The tools that the project needs are ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog (iverilog, and the libvvp that d_cosim loads), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, GNU make, and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Two commands do all the set-up on a fresh machine (they install the Python packages first):

```
make signoff   # the whole sign-off: signoff run signoff/sasir.toml
make test      # the tests (pytest)
```

Other targets:

| target | what it does |
|---|---|
| `make tables CORNER=tt_1v20_27` | gm/ID and triode tables of sg13_lv_nmos and sg13_lv_pmos, swept in ngspice, under build/tables/CORNER |
| `make budget` | the image-rejection budget: per-stage gain and phase error from the chain matrix, random element errors, the tuning loop's random and systematic parts, the rppd-only RC over passive corners and temperature, and the switched-capacitor charge-sharing term |
| `make rtl` | compiles rtl/sasir_ctrl.sv for d_cosim |
| `make bench BENCH=irr CORNER=tt_1v20_27` | one bench at one corner, no mismatch samples |
| `make crossings` | each block's shortest bench once at every crossing of the specification's ranges, and the whole-IP irr and start-up where the code reaches 3 |
| `make spread` | f C_sc R_rep of the loop alone over ten fixed seeds at tt_1v20_27 |

CI runs `.ci/run`, which checks the tools, runs `make test`, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending.

## Repository

| folder | holds |
|---|---|
| spice/ | one hand-written subcircuit a file: sasir_follower, sasir_rtune1 to 3 (one tunable resistor a stage), sasir_ppf, sasir_sum, sasir_opamp (A2 and the reference amplifier), sasir_loopamp (A1, with its code-switched bias), sasir_scres, sasir_window, sasir_lock (the lock pair), sasir_tune, sasir_bias, sasir_ctrl (the d_cosim wrapper of the logic), sasir_top |
| rtl/ | sasir_ctrl.sv, the control logic |
| bench/ | the whole-IP benches (irr, psrr, startup), the loop-alone benches (tuning, clockstop), block benches under bench/block/ (bias, clockphase, follower, lock, opamp, ppf_ac, sum, tune_replica, tune_tran, window), and the shared source, clock, rails, aggressor, schedule and small-signal stand-ins under bench/fixture/ |
| sasir/ | Python: kit set-up, gm/ID tables, chain matrix, budget, measurements and posts, the loop and noise benches (smallsignal), the bias loop's margin (biasloop), the code search's decisions (codes), the crossing and spread sweeps (crossing, spread) |
| tests/ | pytest, tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | the project's notes "Design review", "Design notes", "Bench times" and "Crossings and the loop alone" |
| signoff/ | the configuration, the copy of the locked limits, and the list of open items |

The whole `.ci/run` at that commit took 16 min 46 s of wall time on 8 cores and 1.91 hours of CPU time; the time of each bench is in "Bench times".

## Status

The whole circuit is simulated as schematics. Every locked transistor row is met at the three sign-off corners except the op-amp's output margin at 0.12 V, and the coarse-code search steps only with the lock pair's consent. The core is not drawn yet, the Python model, the logic's own testbench and flow and the datasheet are not built yet, and the rows still missed are listed with their best figures in signoff/pending. The "Design review" note keeps the review of the plan with the run that covers each finding, and "Design notes" the design failures met so far.
