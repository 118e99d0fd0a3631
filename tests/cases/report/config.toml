# Input of tests/report.test: two corners and three rows in the form of signoff's configuration.
kind = "analog"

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

[[cell]]
name = "ota_a2"
schematic = "xschem/ota_a2.spice"

[[spec]]
name = "supply_case"
figure = "bench.idd_ma"
cell = "ota_a2"
max = 0.6
at = {vdd = [1.08, 1.2], temp = [-40, 27]}

[[spec]]
name = "margin_case"
figure = "bench.pm_deg"
cell = "ota_a2"
min = 60
stretch = true

[[spec]]
name = "native_case"
figure = "bench.native_vds_min_v"
cell = "ota_a2"
min = 0.1
corners = ["ss"]
reason = "the limit is set at ss"
at = {vdd = 1.08, temp = -40}
stretch = true
