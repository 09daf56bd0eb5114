| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest image rejection from 1.0 to 3.0 MHz | at least 40 | 45.05 | dB | ss_1v08_m40 | 45.05 | 45.93 | met |
| image rejection at 2 MHz, worst mismatch member | at least 34 | 48.06 | dB | tt_1v20_27 sample 2 | 48.06 | 49.1 | met |
| lowest wanted gain | at least -6, at most 0 | -1.81 | dB | ss_1v08_m40 | -2.46 | -1.81 | met |
| input-referred noise from 1.0 to 3.0 MHz | at most 150 | 63.4 | uVrms | tt_1v20_27 | 56.2 | 63.4 | met on the schematic |
| model against transistors | at most 3 | 0.8 | dB | tt_1v20_27 | 0.8 | 0.8 | met |
| self-checking failures of the control logic | at most 0 |  |  |  |  |  | not measured |
| output NMOS margin of the op-amp at 0.12 V out | at least 0 | -10.9 | mV | tt_1v20_27 | -10.9 | 16.4 | missed |
| input offset sigma of the loop amplifier A1 | at most 0.15 | 0.0953 | mV | tt_1v20_27, sigma of 3 samples | -0.08 | 0.11 | met |
| placed last pole from 2.77 MHz | at least -1, at most 1 | 0.17 | % | tt_1v20_27 | 0.17 | 0.17 | met |
