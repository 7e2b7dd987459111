* rfout driven with a 2 GHz damped sine from 61 ns, 20 mV at the start and decaying in 20 ns
.subckt lna rfin rfout vdd vss
Vring rfout vss sin(0 20m 2g 61n 5e7 30)
Rsupply vdd vss 1.2k
Rin rfin vss 50
.ends lna
