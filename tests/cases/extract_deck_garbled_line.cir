* Deck netlist with a parameter cut short on line 5

.SUBCKT trap vss t x
C$1 x t cap_cmim w=16u l=16u A=256p P=64u m=1
2$2 t x vss inductor w=8u s=3u d=
.ENDS trap
