rishold early release during a slow supply ramp, then rst_n once the supply is up
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include sequence.spice
.include sequencer_hold.spice
.param t_ramp = 100u
.param t_rearm = 101u
.param t_cw = 106u
.param test_mode = 0
.param reset_cycles = 63

* SUPPLY AND REFERENCE CURRENT
* Supply, reference supply and reference current ramp together from 0 V over 100 us. rst_n is
* released at 0.2 us, so the power-up hold ends with the supply near a sixth of its value.
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vref_supply vref 0 pwl(0 0 {t_ramp} {vdd})
Iref vref iref pwl(0 0 {t_ramp} 10u)

* MIXER OUTPUT
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(xdut.vcm) v(reset) v(xdut.xcore.kick) v(xdut.sump) v(xdut.sumn)
tran 10n 124u uic
* The early release falls while the supply is below half its final value, where this threshold
* cannot see it, so only the release after the pulse is timed.
meas tran release_rearm when v(reset)=$&half_vdd fall=1 td=102u
let release_rearm_us = release_rearm * 1e6
print release_rearm_us

* BEFORE THE PULSE
* the state that the early release leaves with the supply up, before rst_n is pulsed
let vocm = (v(outp) + v(outn)) / 2
let sum_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
meas tran vocm_min_v min vocm from=90u to=100.9u
meas tran vocm_max_v max vocm from=90u to=100.9u
meas tran kick_max_v max v(xdut.xcore.kick) from=90u to=100.9u
meas tran sum_cm_v find sum_cm at=100.9u
print vocm_min_v vocm_max_v kick_max_v sum_cm_v

* AFTER THE HOLD
meas tran kick_rearm_v max v(xdut.xcore.kick) from=120u to=124u
print kick_rearm_v
let outp = v(outp)
let outn = v(outn)
let vcm = v(xdut.vcm)
let kick = v(xdut.xcore.kick)
wrdata rearm.data outp outn vcm sum_cm kick
.endc
.end
