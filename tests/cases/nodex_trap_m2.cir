* ideal M2 with Cbs at its source and the trap from x to an ac-grounded t, design values
.subckt lna rfin rfout vdd vss

* M2, gate resistance, Cgs2 and a transconductance from its inner gate
Rg2 x gi 3
Cgs2 gi s2 120f
Gm2 d2 s2 gi s2 34m
Rd d2 vdd 100
Cbs s2 vss 11p

* 1 H holds s2 at 0 V and is an open over the sweep
Lhold s2 vss 1

* trap, L1 with its Q of 15 at 5.9 GHz in parallel with C1
L1 x l1r 1.27n
R1 l1r t 3.13866
C1 x t 375f
Vt t vss 0
.ends lna
