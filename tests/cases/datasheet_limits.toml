kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_1v20_27"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_1v08_m40"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "image_rejection"
figure = "irr.irr_min_db"
min = 40
unit = "dB"
about = "lowest image rejection from 1.0 to 3.0 MHz"

[[spec]]
name = "image_rejection_mismatch"
figure = "irr.irr_2m_db"
min = 34
unit = "dB"
about = "image rejection at 2 MHz, worst mismatch member"
samples = 3
corners = ["tt_1v20_27"]
reason = "typical only"

[[spec]]
name = "passband_gain_low"
figure = "irr.gain_min_db"
min = -6
max = 0
unit = "dB"
about = "lowest wanted gain"

[[spec]]
name = "input_noise"
figure = "noise.vin_uvrms"
max = 150
unit = "uVrms"
about = "input-referred noise from 1.0 to 3.0 MHz"

[[spec]]
name = "model_agreement"
figure = "model.irr_agreement_db"
max = 3
unit = "dB"
about = "model against transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "self-checking failures of the control logic"
corners = ["tt_1v20_27"]
reason = "runs once"
