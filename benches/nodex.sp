Admittance into node x of the LNA

* device under test
Xdut rfin rfout vdd vss lna

* supply and ground
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* 50 ohm source and load
Rin rfin 0 50
Rout rfout 0 50

* A 1 A test current into the gate of M2 makes v(xdut.x) the driving-point impedance of node x.
Ix 0 xdut.x dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* sweep in 10 MHz steps, which put 5.9 and 7.3 GHz on sweep points
ac lin 1991 0.1e9 20e9
let vx = v(xdut.x)
wrdata nodex_v.data vx
.endc
.end
