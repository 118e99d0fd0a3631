# Corners and the shaper's rows in the form of the signoff limits, for the chain's comparison. The
# stretch row on the noise must not count, and the disc row is on another figure.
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

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "peaking_time"
figure = "step.peaking_ns"
cell = "shaper"
min = 90
max = 125
unit = "ns"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 85]}

[[spec]]
name = "peak_output"
figure = "step.peak_v"
cell = "shaper"
min = 0.9
max = 1.1
unit = "V"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 85]}

[[spec]]
name = "output_noise"
figure = "noise.noise_uv"
cell = "shaper"
max = 350
unit = "uVrms"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 85]}

[[spec]]
name = "residual"
figure = "step.residual_pct"
cell = "shaper"
max = 1.0
unit = "%"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 85]}

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
cell = "shaper"
max = 2.0
unit = "mA"
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 85]}

[[spec]]
name = "disc_offset"
figure = "offset.offset_mv"
cell = "disc"
min = -10
max = 10
corners = ["ss"]
unit = "mV"
at = {vdd = 1.08, temp = [-40, 27, 85]}

[[spec]]
name = "output_noise_stretch"
figure = "noise.noise_uv"
cell = "shaper"
max = 244
unit = "uVrms"
stretch = true
at = {vdd = [1.08, 1.2, 1.32], temp = [-40, 27, 85]}
