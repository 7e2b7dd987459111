# Corners test: a configuration that includes a limits file
include = "tests/cases/corners_limits.toml"
