* through line with a series L-C-R shunt at 7.3 GHz, with a 600 ohm supply load
.subckt lna rfin rfout vdd vss
Rthrough rfin rfout 0.1
Ltrap rfout trap 2n
Ctrap trap tail 237.7f
Rtrap tail vss 2
Rsupply vdd vss 600
.ends lna
