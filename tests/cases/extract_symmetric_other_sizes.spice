** Schematic netlist of the trap whose L1 differs from extract_symmetric_sizes.toml
.subckt trap t x vss
*.PININFO t:B x:B vss:B
XC1 t x cap_cmim w=16e-6 l=16e-6 m=1
XL1 t x vss inductor2 w=10e-6 s=3e-6 d=140.37e-6 nr_r=2
.ends
