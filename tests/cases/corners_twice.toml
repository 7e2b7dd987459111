# Corners test: a corner of the limits given again
include = "tests/cases/corners_limits.toml"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
