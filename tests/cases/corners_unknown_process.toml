# Corners test: a process that the kit has no corner for
include = "tests/cases/corners_limits.toml"

[[corner]]
name = "cold"
process = "nokit"
vdd = 1.2
temp = -40
