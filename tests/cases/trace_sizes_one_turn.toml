# Image trap sizes with L1 one turn short of trace_sizes_trap.toml
[L1]
turns = 1
width_um = 10
spacing_um = 3
inner_diameter_um = 140.37
margin_um = 10

[C1]
width_um = 15.7
length_um = 15.7
