# LNA sizes of an earlier optimised design with the first cut's output trap, the copy the sweep tests scale

[bias]
vdd_v = 1.2
current_ma = 4.0095
mirror_ratio = 29.5
pad_capacitance_ff = 13.4314

[Cin]
kind = "mim"
width_um = 33.25
length_um = 33.25
count = 1
capacitance_ff = 1663.66

[Lg]
kind = "spiral"
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 222.7
margin_um = 10
inductance_nh = 2.0897

[M1]
kind = "nmos"
width_um = 295
length_um = 0.13
fingers = 59

[Ls]
kind = "spiral"
turns = 1
width_um = 10
spacing_um = 3
inner_diameter_um = 353.79
margin_um = 10
inductance_nh = 0.9411

[L2]
kind = "spiral"
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 278.92
margin_um = 10
inductance_nh = 2.6917

[Cbs]
kind = "mim"
width_um = 54.9
length_um = 54.9
count = 3
capacitance_ff = 13589.4

[C2]
kind = "mim"
width_um = 29.65
length_um = 29.65
count = 1
capacitance_ff = 1323.43

[L1]
kind = "spiral"
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 130.02
margin_um = 10
inductance_nh = 1.1325

[C1]
kind = "mim"
width_um = 16.55
length_um = 16.55
count = 1
capacitance_ff = 413.502

[M2]
kind = "nmos"
width_um = 125
length_um = 0.13
fingers = 25

[Rb2]
kind = "rppd"
width_um = 2
length_um = 1.57
resistance_ohm = 238.489

[Ld]
kind = "spiral"
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 151.39
margin_um = 10
inductance_nh = 1.3473
[L3]
kind = "spiral"
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 116.58
margin_um = 10
inductance_nh = 1

[C3]
kind = "mim"
width_um = 17.75
length_um = 17.75
count = 1
capacitance_ff = 475.434

[Cout]
kind = "mim"
width_um = 10.6
length_um = 10.6
count = 1
capacitance_ff = 170.236

[Mb]
kind = "nmos"
width_um = 10
length_um = 0.13
fingers = 2

[Rref]
kind = "rppd"
width_um = 1
length_um = 18.43
resistance_ohm = 4833.22

[Rb1]
kind = "rppd"
width_um = 0.5
length_um = 19.19
resistance_ohm = 10000.5
