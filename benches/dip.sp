rishold supply dip while released, and whether the channel recovers by itself
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include sequence.spice
.include sequencer_short_hold.spice
.include start.spice
.param t_cw = 6u
.param test_mode = 0
.param reset_cycles = 63

* SUPPLY DIP
* The CW-on reset opens near 10.1 us. At t_dip the supply falls in dip_edge to dip_level, stays
* there for dip_length and comes back in dip_edge; rst_n stays high throughout. The run goes on
* for t_after from the supply's return.
.param t_dip = 12u
.param dip_level = 0
.param dip_length = 10u
.param dip_edge = 0.5u
.param t_after = 20u
.csparam t_stop = {t_dip + 2 * dip_edge + dip_length + t_after}
Vdd vdd 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip + dip_edge} {dip_level} {t_dip + dip_edge + dip_length} {dip_level}
+ {t_dip + 2 * dip_edge + dip_length} {vdd})

* REFERENCE CURRENT
* The reference supply follows the channel's through a 0 V source, which keeps the reference
* current out of i(Vdd). The reader's reference is a current source on that supply, so it has
* 0.2 V of compliance: its 10 uA fall to nothing as its headroom goes. An ideal source would drive
* iref to any voltage once the channel could not sink it.
Vref_supply vref vdd 0
Biref vref iref i = 10u * min(1, max(0, (v(vref) - v(iref)) / 0.2))

* MIXER OUTPUT
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
save v(outp) v(outn) v(reset) v(xdut.xcore.kick) v(xdut.vcm)
tran 10n $&t_stop

* The CW-on reset must have opened before the dip, or the run shows another case.
meas tran release2 when v(reset)=$&half_vdd fall=2
let release2_us = release2 * 1e6
print release2_us

* RECOVERY
* The output common mode from vcm over the last microsecond, its swing and kick's highest level
* over the last 5 us, each after the supply is back.
let vocm = (v(outp) + v(outn)) / 2
let cm_error = vocm - v(xdut.vcm)
let window = t_stop - 1u
let swing_from = t_stop - 5u
meas tran cm_error_v avg cm_error from=$&window to=$&t_stop
meas tran vocm_low_v min vocm from=$&swing_from to=$&t_stop
meas tran vocm_high_v max vocm from=$&swing_from to=$&t_stop
meas tran kick_late_v max v(xdut.xcore.kick) from=$&swing_from to=$&t_stop
let cm_error_dip_mv = 1e3 * cm_error_v
let swing_dip_mv = 1e3 * (vocm_high_v - vocm_low_v)
print cm_error_dip_mv swing_dip_mv kick_late_v
.endc
.end
