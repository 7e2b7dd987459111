# Corners test: a cap corner that the kit does not have
[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
cap = "worst"
