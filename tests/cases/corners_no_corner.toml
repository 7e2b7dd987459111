# Corners test: no corner at all
kind = "analog"
