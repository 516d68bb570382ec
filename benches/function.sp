rishold FM0 reception after a 300 mV step
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include sequence.spice
.include sequencer_short_hold.spice
.include start.spice
.include ../tests/cases/fm0_640k.inc
.param t_cw = 6u
.param test_mode = 0
.param reset_cycles = 63

* SUPPLY AND REFERENCE CURRENT
* the reference has its own supply, so that idd holds the channel alone
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(reset)
tran 10n 36u
meas tran release2 when v(reset)=$&half_vdd fall=2
let release2_us = release2 * 1e6
print release2_us
let vdiff = v(outp) - v(outn)
wrdata function.data vdiff
.endc
.end
