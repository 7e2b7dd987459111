# Spirals of one to four turns for the spiral trace tests
[L1]
turns = 1
width_um = 10
spacing_um = 3
inner_diameter_um = 60
margin_um = 10

[L2]
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 140.37
margin_um = 10

[L3]
turns = 3
width_um = 8
spacing_um = 2.5
inner_diameter_um = 100
margin_um = 12.5

[L4]
turns = 4
width_um = 6
spacing_um = 2
inner_diameter_um = 90.03
margin_um = 7.5
