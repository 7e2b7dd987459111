* 6 dB 50 ohm T pad with a 1.2 kohm supply load
.subckt lna rfin rfout vdd vss
Rin rfin mid 16.61
Rout mid rfout 16.61
Rshunt mid vss 66.93
Rsupply vdd vss 1.2k
.ends lna
