# Input of tests/report.test: the two corners of config.toml without rows, as the limits beside shared.toml.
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
