* memoryless cubic, 50 ohm in, a1 = 10 and a3 = -1e5 from rfin to a 50 ohm output, with a 1.2 kohm supply load
* Input-referred IIP3 is sqrt(4/3 * 10/1e5) = 11.55 mV at rfin, -28.75 dBm of available power, so the
* bench's levels drive it into compression.
.subckt lna rfin rfout vdd vss
Rin rfin vss 50
Bcubic drive vss v = 10 * v(rfin, vss) - 1e5 * v(rfin, vss) * v(rfin, vss) * v(rfin, vss)
Rout drive rfout 50
Rsupply vdd vss 1.2k
.ends lna
