# Limits cut off inside a table, for the optimiser's tests
# Specification of the 5.9 GHz image-reject LNA on IHP SG13G2

kind = "analog"
kit = "ihp-sg13g2"

# Corners
[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.2
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"

# Binding rows
[[spec]]
name = "s21_db"
figure = "sp.s21_db"
min = 12
unit = "dB"
about = "S21 at 5.9 GHz"

[[spec]]
name = "nf_db"
figure = "noise.nf_db"
min = 0
max = 4.0
unit = "dB"
about = "noise figure at 5.9 GHz against a 50 ohm source at 290 K"

[[spec]
name = "s11_db
