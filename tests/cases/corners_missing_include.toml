# Corners test: an included file that is not there
include = "tests/cases/corners_not_there.toml"
