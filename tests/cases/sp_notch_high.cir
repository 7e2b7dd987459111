* the notch two-port tuned to 9.5 GHz, above the notch span
.subckt lna rfin rfout vdd vss
Rthrough rfin rfout 0.1
Ltrap rfout trap 2n
Ctrap trap tail 140.3f
Rtrap tail vss 2
Rsupply vdd vss 600
.ends lna
