# Image trap sizes with the L1 inner diameter 4.8 % below trace_sizes_trap.toml
[L1]
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 133.63
margin_um = 10

[C1]
width_um = 15.7
length_um = 15.7
