include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "opamp_low_output"
figure = "opamp.nmos_margin_mv"
min = 0
unit = "mV"
about = "output NMOS margin of the op-amp at 0.12 V out"

[[spec]]
name = "loop_amp_offset"
figure = "opamp.a1_offset_mv"
max = 0.15
unit = "mV"
about = "input offset sigma of the loop amplifier A1"
samples = 3
statistic = "sigma"
corners = ["tt_1v20_27"]
reason = "mismatch at typical"

[[spec]]
name = "pole_placement"
figure = "model.pole_error_pct"
min = -1
max = 1
unit = "%"
about = "placed last pole from 2.77 MHz"
