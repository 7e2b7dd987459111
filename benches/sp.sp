LNA S-parameters and supply current

* device under test
Xdut rfin rfout vdd vss lna

* supply and ground
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* 50 ohm ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* write the supply current at the operating point
op
let idd = -i(vvdd)
wrdata sp_op.data idd

* sweep in 10 MHz steps, which put 5.7, 5.9, 6.1, 6.5, 7.3 and 8.5 GHz on sweep points
sp lin 1991 0.1e9 20e9
wrdata sp_s.data S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
