# two crossings for the records_domains cases
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -20
