# Input of tests/report.test: the design's own rows, three of them stretch rows.
kind = "analog"

[[spec]]
name = "supply_case"
figure = "bench.idd_ma"
cell = "ota_a2"
max = 0.6

[[spec]]
name = "headroom_case"
figure = "bench.headroom_mv"
cell = "shaper"
min = 50
stretch = true

[[spec]]
name = "ota_a2_gain"
figure = "a2.aol_db"
cell = "ota_a2"
min = 60
stretch = true

[[spec]]
name = "ota_a2_cmfb_pm"
figure = "a2.cmfb_pm_deg"
cell = "ota_a2"
min = 45
stretch = true

[[spec]]
name = "plain_case"
figure = "bench.pm_deg"
cell = "ota_a2"
min = 60
stretch = false
