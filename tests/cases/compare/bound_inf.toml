# A row of A2's open-loop gain whose least value is inf, which is no number.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "ota_a2_gain"
figure = "a2_ac.aol_db"
cell = "ota_a2"
min = inf
unit = "dB"
