* 6.02 dB 50 ohm pi pad, loss exactly 4, with a 1.2 kohm supply load
.subckt lna rfin rfout vdd vss
Rfirst rfin vss 150
Rseries rfin rfout 37.5
Rsecond rfout vss 150
Rsupply vdd vss 1.2k
.ends lna
