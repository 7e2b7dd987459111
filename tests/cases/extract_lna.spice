** Schematic netlist of the LNA as xschem writes it from xschem/lna.sch
.subckt lna rfin rfout vdd vss
*.PININFO rfin:B rfout:B vdd:B vss:B
XCin rfin g1 cap_cmim w=33.25e-6 l=33.25e-6 m=1
XLg g1 n1 vss inductor2 w=7e-6 s=3e-6 d=181.78e-6 nr_r=2
XM1 y n1 s1 vss sg13_lv_nmos w=260e-6 l=0.13e-6 ng=52 m=1
XLs s1 vss vss inductor2 w=13e-6 s=3e-6 d=231.12e-6 nr_r=1
XL2 y s2 vss inductor2 w=4e-6 s=3e-6 d=54.47e-6 nr_r=4
XCbs1 s2 vss cap_cmim w=53.9e-6 l=53.9e-6 m=1
XCbs2 s2 vss cap_cmim w=53.9e-6 l=53.9e-6 m=1
XCbs3 s2 vss cap_cmim w=53.9e-6 l=53.9e-6 m=1
XCbs4 s2 vss cap_cmim w=53.9e-6 l=53.9e-6 m=1
XCbs5 s2 vss cap_cmim w=53.9e-6 l=53.9e-6 m=1
XCbs6 s2 vss cap_cmim w=53.9e-6 l=53.9e-6 m=1
XCbs7 s2 vss cap_cmim w=53.9e-6 l=53.9e-6 m=1
XC2 y t cap_cmim w=18.8e-6 l=18.8e-6 m=1
XL1 t x vss inductor2 w=10e-6 s=3e-6 d=132.27e-6 nr_r=2
XC1 t x cap_cmim w=16.25e-6 l=16.25e-6 m=1
XLd vdd d2 vss inductor2 w=10e-6 s=3e-6 d=227.25e-6 nr_r=2
XM2 d2 x s2 vss sg13_lv_nmos w=80e-6 l=0.13e-6 ng=16 m=1
XL3 d2 o vss inductor2 w=7e-6 s=3e-6 d=175.15e-6 nr_r=1
XC3 d2 o cap_cmim w=27.1e-6 l=27.1e-6 m=1
XCout o rfout cap_cmim w=11.95e-6 l=11.95e-6 m=1
XRb2 vdd x vss rppd w=2e-6 l=1.65e-6 m=1 b=0
XRref vdd nb vss rppd w=1e-6 l=12.61e-6 m=1 b=0
XMb nb nb vss vss sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 m=1
XRb1 nb n1 vss rppd w=0.5e-6 l=4.46e-6 m=1 b=0
.ends
