LNA noise figure at 5.9 GHz

* device under test
Xdut rfin rfout vdd vss lna

* supply and ground
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* 50 ohm source and load, both noiseless
* The source resistor would otherwise be noisy at the circuit temperature, not at 290 K, so
* noise_post.py adds its 290 K noise from the input-referred spectrum.
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* write the output and input-referred noise at the carrier
* A one-point run makes the noise1 plot alone, with no integrated noise2.
noise v(rfout) Vsrc lin 1 5.9e9 5.9e9
setplot noise1
wrdata noise_spectrum.data onoise_spectrum inoise_spectrum

* write the transfer from the source voltage to rfout
ac lin 1 5.9e9 5.9e9
let transfer = v(rfout)
wrdata noise_ac.data transfer
.endc
.end
