* 80 mS transconductance with 50 ohm ends and 1 kohm feedback, with a 1.5 kohm supply load
.subckt lna rfin rfout vdd vss
Rin rfin vss 50
Rfeedback rfin rfout 1k
Gforward rfout vss rfin vss 80m
Rout rfout vss 50
Rsupply vdd vss 1.5k
.ends lna
