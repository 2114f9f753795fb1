[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[spec]]
name = "vref_corners"
figure = "wakeup.vref_v"
min = 0.582
max = 0.618
unit = "V"
at = { temp = [-40, 125] }
