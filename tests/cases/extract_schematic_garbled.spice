** Schematic netlist of the trap with a parameter cut short on line 4
.subckt trap t x vss
*.PININFO t:B x:B vss:B
XC1 t x cap_cmim w=16e-6 l=
XL1 t x vss inductor2 w=8e-6 s=3e-6 d=100e-6 nr_r=3
.ends
