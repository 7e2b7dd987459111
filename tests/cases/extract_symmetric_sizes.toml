# Image trap sizes for the extraction tests, symmetric spiral
[L1]
turns = 3
width_um = 8.0
spacing_um = 3.0
inner_diameter_um = 100.0
margin_um = 10.0

[C1]
width_um = 16.0
length_um = 16.0
