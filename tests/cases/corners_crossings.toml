# Corners test: the limits and one corner of its own
include = ["tests/cases/corners_limits.toml"]

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
