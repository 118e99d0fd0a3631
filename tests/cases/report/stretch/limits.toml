# Input of tests/report.test: the specification's rows, two of them stretch rows.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "noise_case"
figure = "noise.noise_uv"
max = 350

[[spec]]
name = "noise_stretch"
figure = "noise.noise_uv"
max = 244
stretch = true

[[spec]]
name = "delay_case"
figure = "delay.delay_ns"
max = 10
stretch = true
