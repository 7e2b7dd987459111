# Corners with a cap section that the kit does not hold
[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.2
temp = 85
res = "wcs"
cap = "worst"
