LNA two-tone third-order intercept at 5.9 GHz

* device under test
Xdut rfin rfout vdd vss lna

* run settings, also written to ip3_deck.data for the post script
* Every tone and product lies on a 5 MHz grid, so the 200 ns window holds whole periods of each.
.param tone_low=5.895g tone_high=5.905g
.param settle_time=30n window=200n sample_step=5p max_step=1p
.param stop_time={settle_time + window}
.csparam tone_low={tone_low}
.csparam tone_high={tone_high}
.csparam settle_time={settle_time}
.csparam window={window}
.csparam sample_step={sample_step}
.csparam max_step={max_step}
.csparam stop_time={stop_time}

* available power of each tone from the 50 ohm source, dBm, set by the control block
.param level_dbm=-40
.param tone_volts={sqrt(8 * 50 * 1m * pow(10, level_dbm / 10))}
.csparam level_dbm={level_dbm}

* supply and ground
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* 50 ohm source with two equal tones, and a 50 ohm load
Vlow src mid dc 0 sin(0 {tone_volts} {tone_low})
Vhigh mid 0 dc 0 sin(0 {tone_volts} {tone_high})
Rsrc src rfin 50
Rload rfout 0 50

* tolerances
* Tighten reltol and vntol, because at the defaults the Newton iterations stop early enough to
* read the third-order products 0.7 dB low at a 1 ps step.
.option reltol=1e-5 vntol=1e-8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* run each level from the operating point and write rfout over the window on a uniform grid
set levels = ( -50 -45 -40 -35 )
set number = 0
foreach level $levels
  alterparam level_dbm = $level
  reset
  tran $&sample_step $&stop_time $&settle_time $&max_step
  linearize v(rfout)
  let vout = v(rfout)
  let level = vout * 0 + level_dbm
  let count = $number + 1
  set number = "$&count"
  wrdata ip3_level{$number}.data vout level
end

* write the run settings
setplot const
let level_count = $number
wrdata ip3_deck.data tone_low tone_high settle_time window sample_step max_step level_count
.endc
.end
