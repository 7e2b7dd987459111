* DC fixture of the stack without its mirror device

.subckt lna rfin rfout vdd vss

* input stage
Cin rfin n1 1p
XRb1 nb n1 vss rppd w=0.5e-6 l=10e-6 m=1 b=0
XM1 y n1 s1 vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1
RLs s1 vss 0.5
RL2 y s2 1.5

* output stage
XRb2 vdd x vss rppd w=0.5e-6 l=10e-6 m=1 b=0
XM2 d2 x s2 vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1
RLd vdd d2 1.5
Cout d2 rfout 1p

* mirror
XRref vdd nb vss rppd w=1e-6 l=10e-6 m=1 b=0
.ends lna
