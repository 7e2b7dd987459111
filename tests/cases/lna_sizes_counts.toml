# LNA sizes with Cbs drawn twice and Cout three times

[bias]
vdd_v = 1.2
current_ma = 4.4
mirror_ratio = 20
pad_capacitance_ff = 20

[Cin]
kind = "mim"
width_um = 25
length_um = 25
count = 1
capacitance_ff = 941.5

[Lg]
kind = "spiral"
turns = 3
width_um = 8
spacing_um = 3
inner_diameter_um = 120
margin_um = 10
inductance_nh = 3.4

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
inner_diameter_um = 80
margin_um = 10
inductance_nh = 0.25

[L2]
kind = "spiral"
turns = 3
width_um = 8
spacing_um = 3
inner_diameter_um = 100
margin_um = 10
inductance_nh = 2.5

[Cbs]
kind = "mim"
width_um = 70
length_um = 70
count = 2
capacitance_ff = 7372

[C2]
kind = "mim"
width_um = 35
length_um = 35
count = 1
capacitance_ff = 1843

[L1]
kind = "spiral"
turns = 2
width_um = 10
spacing_um = 3
inner_diameter_um = 141.77
margin_um = 10
inductance_nh = 1.25

[C1]
kind = "mim"
width_um = 15.7
length_um = 15.7
count = 1
capacitance_ff = 372.2

[M2]
kind = "nmos"
width_um = 100
length_um = 0.13
fingers = 20

[Rb2]
kind = "rppd"
width_um = 0.5
length_um = 19
resistance_ohm = 10000

[Ld]
kind = "spiral"
turns = 3
width_um = 8
spacing_um = 3
inner_diameter_um = 100
margin_um = 10
inductance_nh = 2.5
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
width_um = 6.4
length_um = 6.4
count = 3
capacitance_ff = 187.392

[Mb]
kind = "nmos"
width_um = 10
length_um = 0.13
fingers = 2

[Rref]
kind = "rppd"
width_um = 1
length_um = 10
resistance_ohm = 2700

[Rb1]
kind = "rppd"
width_um = 0.5
length_um = 19
resistance_ohm = 10000
