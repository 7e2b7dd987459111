# Corners with the temperature of slow_hot left out
[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.2
res = "wcs"
cap = "wcs"
