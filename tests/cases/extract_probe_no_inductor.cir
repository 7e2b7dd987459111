* Deck netlist of a probe whose spiral was not extracted

.SUBCKT probe vss la lb
.ENDS probe
