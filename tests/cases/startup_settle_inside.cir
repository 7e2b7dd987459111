* 1 mA supply load and an RC that is still charging at the step, 0.8 % above the operating point
.subckt lna rfin rfout vdd vss
Rcharge vdd mid 9.4k
Ccharge mid vss 2.2p
Rsupply vdd vss 1.2k
Rin rfin vss 50
Rout rfout vss 50
.ends lna
