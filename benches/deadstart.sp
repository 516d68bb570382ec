rishold start-up from the dead state at full supply
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include sequence.spice
.include sequencer_hold.spice
.param t_cw = 30u
.param test_mode = 0
.param reset_cycles = 63

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

* MIXER OUTPUT
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9

* DEAD STATE
* Outputs and summing nodes at 0 V, Cin charged to the inputs and both second-stage gates at the
* supply, so that the pair carries nothing and the loop would hold itself there. These nodes are
* held while the first point is solved, and the transient starts from it.
.ic v(outp)=0 v(outn)=0 v(xdut.sump)=0 v(xdut.sumn)=0 v(xdut.xinp)=0.9 v(xdut.xinn)=0.9
+ v(xdut.xcore.stage1p)={vdd} v(xdut.xcore.stage1n)={vdd}

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(xdut.vcm) v(reset) v(xdut.sump) v(xdut.sumn) v(xdut.xcore.kick)
tran 10n 20u
let vocm = (v(outp) + v(outn)) / 2
let vocm_start_v = vocm[0]
print vocm_start_v
meas tran vocm_v find vocm at=20u

* SUMMING NODES
* their common mode reaches vcm through the reset path, with R_rst (Cin + Cf) near 2.5 us
let sum_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
meas tran sum_cm_release_v find sum_cm when v(reset)=$&half_vdd fall=1

let outp = v(outp)
let outn = v(outn)
let vcm = v(xdut.vcm)
let kick = v(xdut.xcore.kick)
wrdata deadstart.data outp outn vcm sum_cm kick
.endc
.end
