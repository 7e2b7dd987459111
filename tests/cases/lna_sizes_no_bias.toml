# LNA sizes without the [bias] section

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
inner_diameter_um = 246.31
margin_um = 10
inductance_nh = 2.3412

[M1]
kind = "nmos"
width_um = 200
length_um = 0.13
fingers = 40

[Ls]
kind = "spiral"
turns = 1
width_um = 10
spacing_um = 3
inner_diameter_um = 129.53
margin_um = 10
inductance_nh = 0.3185

[L2]
kind = "spiral"
turns = 3
width_um = 10
spacing_um = 3
inner_diameter_um = 287.63
margin_um = 10
inductance_nh = 5.9079

[Cbs]
kind = "mim"
width_um = 50.35
length_um = 50.35
count = 3
capacitance_ff = 11432.2

[C2]
kind = "mim"
width_um = 26.4
length_um = 26.4
count = 1
capacitance_ff = 1049.66

[L1]
kind = "spiral"
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 160.62
margin_um = 10
inductance_nh = 1.4415

[C1]
kind = "mim"
width_um = 14.55
length_um = 14.55
count = 1
capacitance_ff = 319.882

[M2]
kind = "nmos"
width_um = 100
length_um = 0.13
fingers = 20

[Rb2]
kind = "rppd"
width_um = 0.5
length_um = 3.62
resistance_ohm = 2000.08

[Ld]
kind = "spiral"
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 238.83
margin_um = 10
inductance_nh = 2.2613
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
width_um = 11.45
length_um = 11.45
count = 1
capacitance_ff = 198.486

[Mb]
kind = "nmos"
width_um = 10
length_um = 0.13
fingers = 2

[Rref]
kind = "rppd"
width_um = 1
length_um = 10.55
resistance_ohm = 2796.64

[Rb1]
kind = "rppd"
width_um = 0.5
length_um = 19.19
resistance_ohm = 10000.5
