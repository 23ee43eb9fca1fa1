[[corner]]
name = "tt_m40c"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "tt_125c"
process = "tt"
vdd = 1.8
temp = 125

[[corner]]
name = "ss_m40c"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_125c"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
