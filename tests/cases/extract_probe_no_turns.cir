* Deck netlist of a probe whose inductor carries no nr_r

.SUBCKT probe vss la lb
1$1 la lb vss inductor w=10u s=3u d=140u
.ENDS probe
