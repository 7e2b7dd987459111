# Corners test: typical at another supply than in corners_limits.toml
[[corner]]
name = "typical"
process = "tt"
vdd = 1.1
temp = 27
