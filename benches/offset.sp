rishold output offset after reset
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include sequence.spice
.include sequencer_short_hold.spice
.include start.spice
.param t_cw = 30u
.param test_mode = 0
.param reset_cycles = 63

* SUPPLY AND REFERENCE CURRENT
* the reference has its own supply, so that idd holds the channel alone
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

* MIXER OUTPUT
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(reset) v(xdut.vcm)
tran 10n 6u
meas tran release1 when v(reset)=$&half_vdd fall=1
let release1_us = release1 * 1e6
print release1_us
let vdiff = v(outp) - v(outn)
let cm_error = (v(outp) + v(outn)) / 2 - v(xdut.vcm)
wrdata offset.data vdiff cm_error
.endc
.end
