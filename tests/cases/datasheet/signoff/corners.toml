kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
