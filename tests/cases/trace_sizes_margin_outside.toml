# Image trap sizes for the spiral trace tests, L1 with margin 10.015 um and din 140.37 um
[L1]
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 140.37
margin_um = 10.015

[C1]
width_um = 15.7
length_um = 15.7
