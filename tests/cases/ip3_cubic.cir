* memoryless cubic, 50 ohm in, a1 = 10 and a3 = -1000 from rfin to a 50 ohm output, with a 1.2 kohm supply load
* Input-referred IIP3 is sqrt(4/3 * 10/1000) = 0.1155 V at rfin, -8.75 dBm of available power.
.subckt lna rfin rfout vdd vss
Rin rfin vss 50
Bcubic drive vss v = 10 * v(rfin, vss) - 1000 * v(rfin, vss) * v(rfin, vss) * v(rfin, vss)
Rout drive rfout 50
Rsupply vdd vss 1.2k
.ends lna
