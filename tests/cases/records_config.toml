# records test configuration: two crossings over the rows of records_rows.toml
include = "records_rows.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"
