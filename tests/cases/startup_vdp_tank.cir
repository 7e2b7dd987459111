* 5.9 GHz tank on rfout with a van der Pol conductance that grows to a limit cycle
* Net conductance -20 mS with the 50 ohm load, so the swing settles near 2 sqrt(0.02 / (3 g3)) = 0.16 V.
.subckt lna rfin rfout vdd vss
Ltank rfout vss 1n
Ctank rfout vss 727.7f
Bvdp rfout vss i = -40m * v(rfout, vss) + 1 * v(rfout, vss) * v(rfout, vss) * v(rfout, vss)
Ekick kick vss vdd vss 1
Ckick kick rfout 10f
Cin rfin rfout 10f
Rin rfin vss 50
Rsupply vdd vss 1.2k
.ends lna
