* 6.02 dB 50 ohm pi pad of noiseless resistors
.subckt lna rfin rfout vdd vss
Rfirst rfin vss 150 noisy=0
Rseries rfin rfout 37.5 noisy=0
Rsecond rfout vss 150 noisy=0
Rsupply vdd vss 1.2k
.ends lna
