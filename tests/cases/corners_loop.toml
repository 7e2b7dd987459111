# Corners test: a file that includes itself
include = "tests/cases/corners_loop.toml"
