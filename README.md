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

All figures are from the schematic (no layout is drawn yet), simulated in ngspice with the kit's models, the real switched capacitor, the logic in d_cosim, the aggressor and the bond wires, from runs of `signoff sim signoff/sasir.toml BENCH`. Small-signal figures (loop, noise) use the averaged switched capacitor and the code found by a start-up transient, so they are estimates.

| figure | limit | tt_1v20_27 | ss_1v08_m40 | ff_1v32_125 | bench |
|---|---|---|---|---|---|
| image rejection, lowest 1 to 3 MHz | 40 dB min | 45.97 dB | 45.92 dB | 45.99 dB | irr |
| image rejection at 2 MHz | 47 dB (stretch) | 48.86 dB | 48.53 dB | 48.73 dB | irr |
| image rejection at 2 MHz, worst of 10 mismatch samples | 34 dB min | 47.81 dB | | | irr |
| image rejection, lowest 1 to 3 MHz, worst of 10 samples | | 45.26 dB | | | irr |
| passband gain, lowest and highest | -6 to 0 dB | -2.23, -1.41 dB | -1.61, -0.85 dB | -2.88, -2.03 dB | irr |
| passband ripple | 1.5 dB max | 0.82 dB | 0.76 dB | 0.84 dB | irr |
| supply rejection at 2.2 MHz, worst of 10 samples | 40 dB min | 65.4 dB | | | psrr |
| input-referred noise, 1 to 3 MHz | 150 uVrms max | 62 uVrms | 55 uVrms | 71 uVrms | noise |
| loop phase margin, lower of A1 and A2 | 55 deg min | 76.7 deg | 76.8 deg | 72.6 deg | loop |
| pole frequency within 1% of final | 50 us max | 10.3 us | 10.4 us | 24.1 us | startup |
| bias start-up, within 5% | 10 us max | 1.42 us | 1.85 us | 1.21 us | startup |
| supply current | 1.4 mA max | 0.757 mA | | | startup |
| coarse code, ready time | | 2, 24.4 us | 2, 24.5 us | 1, 32.5 us | startup |
| f C_sc R_rep of the loop alone | | 0.9986 | 1.0059 | 1.0007 | tune |
| retune after a 20 us clock stop | 50 us max | 23.9 us | | | clockstop |
| ss, 125 C, wcs, 1.08 V: code, settling | code 3, 50 us | 3, 30.6 us | | | cross_slow |
| ff, -40 C, bcs, 1.32 V: code, settling | code 0, 50 us | 1, 10.8 us | | | cross_fast |

The rows still missed (replica curvature, the op-amp's output at 0.12 V, the final code at the fast cold crossing) and the parts not built yet are listed in signoff/pending.

## Ports

| port | type | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, shared with the digital baseband |
| in_ip, in_in | analog in | I phases, 0 and 180 degrees, common mode 0.75 V, up to 100 mV peak each |
| in_qp, in_qn | analog in | Q phases, 90 and 270 degrees; the wanted sideband has Q lagging I by 90 degrees |
| out_p, out_n | analog out | differential output, into 1 pF on each side in the benches |
| clk_ref | digital in | 32 MHz reference clock |
| en | digital in | high enables the IP; low resets the logic and powers down the bias |
| ready | digital out | high once the coarse code has held for 768 reference cycles; low while en or the clock is missing |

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

CI runs `.ci/run`, which checks the tools, runs `make test`, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending.

## Repository

| folder | holds |
|---|---|
| spice/ | one hand-written subcircuit a file: sasir_follower, sasir_rtune1 to 3 (one tunable resistor a stage), sasir_ppf, sasir_sum, sasir_opamp, sasir_scres, sasir_window, sasir_tune, sasir_bias, sasir_ctrl (the d_cosim wrapper of the logic), sasir_top |
| rtl/ | sasir_ctrl.sv, the control logic |
| bench/ | the whole-IP benches (irr, psrr, startup, clockstop), block benches under bench/block/, and the shared source, clock, rails, aggressor and small-signal stand-ins under bench/fixture/ |
| sasir/ | Python: kit set-up, gm/ID tables, chain matrix, budget, measurements, the loop, noise and crossing benches |
| tests/ | pytest, tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | design review, design notes, bench times |
| signoff/ | the configuration, the copy of the locked limits, and the list of open items |

## Status

This is the first cut of the whole circuit, simulated as schematics. The core is not drawn yet, the Python model, the logic's own testbench and flow and the datasheet are not built yet, and the rows still missed are listed with their best figures in signoff/pending. doc/design_review.rst keeps the review of the plan and doc/design_notes.rst the design failures met so far.
