# Input of tests/report.test: the rows of shared.toml, the stretch row first.
[[spec]]
name = "supply_stretch"
figure = "bench.idd_ma"
cell = "ota_a2"
max = 0.3
stretch = true
corners = ["ss"]
reason = "the stretch is set at ss"
at = {vdd = [1.08, 1.2], temp = [-40, 27]}

[[spec]]
name = "supply_case"
figure = "bench.idd_ma"
cell = "ota_a2"
max = 0.61
at = {vdd = [1.08, 1.2], temp = [-40, 27]}
