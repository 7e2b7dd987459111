# Corners test: limits with two corners
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.2
temp = 85
res = "wcs"
cap = "wcs"
