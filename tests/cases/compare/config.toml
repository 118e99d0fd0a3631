# Corners and rows in the form of the signoff configuration, for the targets of the comparison.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "ota_a2_gain"
figure = "a2_ac.aol_db"
cell = "ota_a2"
min = 60
unit = "dB"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 85]}

[[spec]]
name = "ota_a2_gbw"
figure = "a2_ac.gbw_mhz"
cell = "ota_a2"
min = 36
max = 44
unit = "MHz"
corners = ["tt"]
at = {vdd = 1.2, temp = 27}

[[spec]]
name = "ota_a2_supply"
figure = "a2_supply.idd_ma"
cell = "ota_a2"
max = 0.6
unit = "mA"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 85]}

[[spec]]
name = "ota_a2_noise"
figure = "a2_noise.output_noise_uv"
cell = "ota_a2"
max = 146
unit = "uVrms"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 85]}

[[spec]]
name = "ota_a2_cmfb_pm"
figure = "a2_loop.cmfb_pm_deg"
cell = "ota_a2"
min = 45
unit = "deg"
