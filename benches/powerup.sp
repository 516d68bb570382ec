rishold power-up from 0 V, then idle
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include sequence.spice
.include sequencer_hold.spice
.param t_cw = 30u
.param test_mode = 0
.param reset_cycles = 63

* SUPPLY AND REFERENCE CURRENT
* every node starts at 0 V and the supply ramps in 2 us, the reference current with it
Vdd vdd 0 pwl(0 0 2u {vdd})
Vref_supply vref 0 pwl(0 0 2u {vdd})
Iref vref iref pwl(0 0 2u 10u)

* MIXER OUTPUT
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(xdut.vcm) i(Vdd) v(reset) v(xdut.xcore.kick)
tran 10n 22u uic
meas tran release1 when v(reset)=$&half_vdd fall=1
let release1_us = release1 * 1e6
print release1_us

* START-UP DEVICE
* kick must be back near 0 V once the channel is released
meas tran kick_idle_v max v(xdut.xcore.kick) from=17u to=22u
print kick_idle_v
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_v find vocm at=22u
meas tran vcm_v find v(xdut.vcm) at=22u
print vocm_v vcm_v
let outp = v(outp)
let outn = v(outn)
let vcm = v(xdut.vcm)
let idd = i(Vdd)
wrdata powerup.data outp outn vcm idd
.endc
.end
