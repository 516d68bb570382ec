rishold residual of a 300 mV step
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include sequence.spice
.include sequencer_short_hold.spice
.include start.spice
.param t_cw = 6u
.param test_mode = 0
.param reset_cycles = 63
.param step_delay = 0
.param step_edge = 100n

* SUPPLY AND REFERENCE CURRENT
* the reference has its own supply, so that idd holds the channel alone
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

* MIXER OUTPUT
* the jammer step starts step_delay after CW-on (before it if negative) and takes step_edge to
* reach its full size. A step that starts before about 4.7 us lands in the first reset.
Vinp inp_source 0 pwl(0 0.9 {t_cw + step_delay} 0.9 {t_cw + step_delay + step_edge} 1.05)
Vinn inn_source 0 pwl(0 0.9 {t_cw + step_delay} 0.9 {t_cw + step_delay + step_edge} 0.75)

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(reset) v(xdut.xcore.kick) v(xdut.vcm)
tran 10n 21u

* RELEASE TIMES
meas tran release1 when v(reset)=$&half_vdd fall=1
meas tran release2 when v(reset)=$&half_vdd fall=2
let release2_us = release2 * 1e6
print release2_us
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_v find vocm at=20.9u

* START-UP DEVICE
* Once the power-up reset is over, kick must stay near 0 V. The step rails the outputs and drags
* their common mode down until the reset path closes, so kick_max_v includes that transient.
meas tran kick_max_v max v(xdut.xcore.kick) from=5u to=21u
meas tran kick_settled_v max v(xdut.xcore.kick) from=11u to=21u
print kick_max_v kick_settled_v

* OUTPUT
let vdiff = v(outp) - v(outn)
let cm_error = vocm - v(xdut.vcm)
wrdata step.data vdiff cm_error
meas tran vout_reset find vdiff at=9.9u
meas tran vout_release find vdiff when v(reset)=$&half_vdd fall=2
let vout_reset_mv = vout_reset * 1e3
print vout_reset_mv
.endc
.end
