# Image trap sizes without the L1 margin
[L1]
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 140.37

[C1]
width_um = 15.7
length_um = 15.7
