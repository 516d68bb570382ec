rishold switch driver skew between main and dummy phases
.include ../spice/switch_driver.spice
.include ../spice/seq_buffers.spice

* SUPPLY
Vdd vdd 0 {vdd}

* RESET FROM THE SEQUENCER
* the sequencer's bridge output (1 ns edges behind 100 ohm) into the kit buffer, which carries
* its own wire estimate to the block; released at 10 ns, asserted again at 30 ns
Vreset_dac reset_dac 0 pwl(0 {vdd} 10n {vdd} 11n 0 30n 0 31n {vdd})
Rreset_dac reset_dac reset_a 100
Xbuffers reset_a 0 0 reset test test_out_en vdd 0 seq_buffers

* DRIVER
Xdut reset ph phb dph dphb vdd 0 switch_driver

* GATE LOADS
* both reset switches' gates and dummies at their schematic sizes, channels at 0.9 V as at reset
Vchannel channel 0 0.9
XNP channel ph channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN channel ph channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP channel phb channel vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN channel phb channel vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNDP channel dph channel 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDN channel dph channel 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDP channel dphb channel vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPDN channel dphb channel vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE LOAD
* the channel's routes from the driver to the core, as spice/rishold.spice has them
Cw_ph ph 0 5f
Cw_phb phb 0 13f
Cw_dph dph 0 5f
Cw_dphb dphb 0 13f

.csparam half_vdd = {vdd / 2}
.csparam low_vdd = {0.1 * vdd}
.csparam high_vdd = {0.9 * vdd}

.control
set num_threads=1
save v(reset) v(ph) v(phb) v(dph) v(dphb)
tran 1p 50n

* RELEASE
meas tran release when v(reset)=$&half_vdd fall=1
meas tran ph_fall when v(ph)=$&half_vdd fall=1
meas tran dph_rise when v(dph)=$&half_vdd rise=1
meas tran phb_rise when v(phb)=$&half_vdd rise=1
meas tran dphb_fall when v(dphb)=$&half_vdd fall=1
let skew_ph_ps = (dph_rise - ph_fall) * 1e12
let skew_phb_ps = (dphb_fall - phb_rise) * 1e12
let skew_ps = max(abs(skew_ph_ps), abs(skew_phb_ps))
let delay_ps = (ph_fall - release) * 1e12
print skew_ps skew_ph_ps skew_phb_ps delay_ps

* EDGES
* 10 to 90% at release, for the limit's edge-time reference
meas tran ph_high when v(ph)=$&high_vdd fall=1
meas tran ph_low when v(ph)=$&low_vdd fall=1
meas tran phb_low when v(phb)=$&low_vdd rise=1
meas tran phb_high when v(phb)=$&high_vdd rise=1
let edge_ph_ps = (ph_low - ph_high) * 1e12
let edge_phb_ps = (phb_high - phb_low) * 1e12
print edge_ph_ps edge_phb_ps

* ASSERTION
meas tran ph_rise when v(ph)=$&half_vdd rise=1
meas tran dph_fall when v(dph)=$&half_vdd fall=1
meas tran phb_fall when v(phb)=$&half_vdd fall=1
meas tran dphb_rise when v(dphb)=$&half_vdd rise=1
let skew_assert_ps = max(abs(dph_fall - ph_rise), abs(dphb_rise - phb_fall)) * 1e12
print skew_assert_ps
.endc
.end
