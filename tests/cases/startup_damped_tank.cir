* 5.9 GHz tank on rfout with a cubic conductance that damps it
.subckt lna rfin rfout vdd vss
Ltank rfout vss 1n
Ctank rfout vss 727.7f
Bvdp rfout vss i = 40m * v(rfout, vss) + 1 * v(rfout, vss) * v(rfout, vss) * v(rfout, vss)
Ekick kick vss vdd vss 1
Ckick kick rfout 10f
Cin rfin rfout 10f
Rin rfin vss 50
Rsupply vdd vss 1.2k
.ends lna
