# Corners test: a corner with no process
include = "tests/cases/corners_limits.toml"

[[corner]]
name = "cold"
vdd = 1.2
temp = -40
