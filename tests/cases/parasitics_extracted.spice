* Extracted netlist of a small lna in the form that beisize extract writes, made for the parasitics overlay tests
.subckt lna rfin rfout vdd vss
XM1 d M1_gate s_M1_s vss sg13_lv_nmos w=20e-6 l=0.13e-6 ng=4 m=1 as=1e-11 ad=1e-11 ps=4e-05 pd=4e-05
XL1 d_L1_la vdd vss inductor2 w=10e-6 s=3e-6 d=100e-6 nr_r=2 plates=0
XCbs1 s_Cbs_top vss cap_cmim w=50e-6 l=50e-6 m=1
XCbs2 s_Cbs_top vss cap_cmim w=50e-6 l=50e-6 m=1
XC1 rfin g cap_cmim w=20e-6 l=20e-6 m=1
XR1 vdd g vss rppd w=1e-6 l=10e-6 m=1 b=0
CpL1a d_L1_la vss 1.000000e-14
CpL1b vdd vss 1.000000e-14
RgM1 g M1_gate 1.5
Rf1 d d_f1 0.1
Lf1 d_f1 d_L1_la 5.000000e-11
Rf2 s s_f2 0.1
Lf2 s_f2 s_Cbs_top 4.000000e-11
Rf3 s s_f3 0.1
Lf3 s_f3 s_M1_s 3.000000e-11
Kf2_3 Lf2 Lf3 0.2
Cw1 d vss 1.500000e-14
Cw2 rfout d 1.000000e-15
.ends
