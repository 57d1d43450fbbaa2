# nw_b1_probe specification: corners only, no rows

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
