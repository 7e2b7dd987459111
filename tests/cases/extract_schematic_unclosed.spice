** Schematic netlist of the trap whose .subckt on line 2 has no .ends
.subckt trap t x vss
*.PININFO t:B x:B vss:B
XC1 t x cap_cmim w=16e-6 l=16e-6 m=1
XL1 t x vss inductor2 w=8e-6 s=3e-6 d=100e-6 nr_r=3
