LNA start-up and ringing after an input step

* device under test
Xdut rfin rfout vdd vss lna

* run settings, also written to startup_deck.data for the post script
.param step_time=60n step_rise=10p step_volts=10m run_time=100n max_step=5p
.csparam step_time={step_time}
.csparam run_time={run_time}
.csparam max_step={max_step}

* supply and ground
* The op takes the dc value, while the transient starts the ramp from 0 V.
Vvdd vdd 0 dc {vdd} pwl(0 0 5n {vdd})
Vvss vss 0 0

* 50 ohm source with a small fast step, and a 50 ohm load
* A 10 mV step keeps the cell linear, and its 10 ps edge holds energy well above 5.9 GHz.
Vsrc src 0 dc 0 pwl(0 0 {step_time} 0 {step_time + step_rise} {step_volts})
Rsrc src rfin 50
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* write the run settings
wrdata startup_deck.data step_time run_time max_step

* write the supply current at the operating point
op
let idd = -i(vvdd)
wrdata startup_op.data idd

* ramp the supply, step the input and write the output and supply current
tran 5p $&run_time 0 $&max_step
let vout = v(rfout)
let idd = -i(vvdd)
wrdata startup_tran.data vout idd
.endc
.end
