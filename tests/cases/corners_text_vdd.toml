# Corners test: a supply written as text
[[corner]]
name = "typical"
process = "tt"
vdd = "1.2"
temp = 27
