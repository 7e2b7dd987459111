* 1 mA supply load and an RC that is still charging at the step, 1.2 % above the operating point
.subckt lna rfin rfout vdd vss
Rcharge vdd mid 12.6k
Ccharge mid vss 2.2p
Rsupply vdd vss 1.2k
Rin rfin vss 50
Rout rfout vss 50
.ends lna
