# Corners test: not TOML
include = "tests/cases/corners_limits.toml
[[corner]
