* LNA cell whose M1 names a model that the kit does not have, for the optimiser's tests
.subckt lna rfin rfout vdd vss
XM1 rfout rfin vss vss nokit_nmos w=10e-6 l=0.13e-6 ng=2 m=1
Rload vdd rfout 100
.ends
