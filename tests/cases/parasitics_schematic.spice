** schematic netlist of a small lna for the parasitics overlay tests
.subckt lna rfin rfout vdd vss
XM1 d g s vss sg13_lv_nmos w=20e-6 l=0.13e-6 ng=4 m=1
XL1 d vdd vss inductor2 w=10e-6 s=3e-6 d=100e-6 nr_r=2
XCbs1 s vss cap_cmim w=50e-6 l=50e-6 m=1
XCbs2 s vss cap_cmim w=50e-6 l=50e-6 m=1
XC1 rfin g cap_cmim w=20e-6 l=20e-6 m=1
XR1 vdd g vss rppd w=1e-6 l=10e-6 m=1 b=0
.ends
