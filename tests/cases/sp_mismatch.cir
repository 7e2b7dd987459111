* series R and L from rfin, shunt R at rfout, with a 2.4 kohm supply load
.subckt lna rfin rfout vdd vss
Rseries rfin mid 50
Lseries mid rfout 1n
Rshunt rfout vss 200
Rsupply vdd vss 2.4k
.ends lna
