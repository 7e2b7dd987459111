* 3.01 dB 50 ohm T pad, loss exactly 2, with a 1.2 kohm supply load
.subckt lna rfin rfout vdd vss
Rin rfin mid 8.578643763
Rout mid rfout 8.578643763
Rshunt mid vss 141.4213562
Rsupply vdd vss 1.2k
.ends lna
