rishold third harmonic at 400 mVpp output
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include sequence.spice
.include sequencer_short_hold.spice
.include start.spice
.param t_cw = 60u
.param test_mode = 0
.param reset_cycles = 63

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

* MIXER OUTPUT
* 40 mVpp differential from 6 us, after the first reset is released
Vinp inp_source 0 sin(0.9 10m 100k 6u)
Vinn inn_source 0 sin(0.9 -10m 100k 6u)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn)
tran 10n 46u
let vdiff = v(outp) - v(outn)
meas tran vout_pp pp vdiff from=16u to=46u
let vout_pp_mv = vout_pp * 1e3
print vout_pp_mv
wrdata hd3.data vdiff
.endc
.end
