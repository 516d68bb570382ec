rishold test mode DC error at the test-out pads
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include sequence.spice
.include sequencer_short_hold.spice
.include start.spice
.param t_cw = 6u
.param test_mode = 1
.param reset_cycles = 63

* SUPPLY AND REFERENCE CURRENT
* the reference has its own supply, so that idd holds the channel alone
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

* MIXER OUTPUT AND TESTER
* The tester drives the test-in pads at the common mode through its own 50 ohm. The output
* common mode is vdd/2, so from 16 us a differential step of (1.8 V - vdd)/10 takes one output
* to 0.9 V, and from 18 us the opposite step takes the other one there.
.param test_step = {(1.8 - vdd) / 10}
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9
Vtester_p tester_p 0 pwl(0 0.9 16u 0.9 16.1u {0.9 + test_step / 2} 18u {0.9 + test_step / 2}
+ 18.1u {0.9 - test_step / 2})
Vtester_n tester_n 0 pwl(0 0.9 16u 0.9 16.1u {0.9 - test_step / 2} 18u {0.9 - test_step / 2}
+ 18.1u {0.9 + test_step / 2})
Rtester_p tester_p test_inp 50
Rtester_n tester_n test_inn 50

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(test_outp) v(test_outn) v(reset) v(test_out_en)
tran 10n 20u
meas tran release2 when v(reset)=$&half_vdd fall=2
meas tran enable2 when v(test_out_en)=$&half_vdd rise=2
let enable_delay_ns = (enable2 - release2) * 1e9
print enable_delay_ns

* GATE AND OUTPUT COMMON MODE
* At 16 us, with the pads connected and the outputs at vdd/2. The drawn mux is renumbered, so
* the output gate's resistance comes from its drop and the pad's 1 Mohm, not from its devices.
* The input gates carry no DC, so they have no such figure here.
let common_index = mean(time le 16u) * length(time) - 1
let output_gate = (v(outp) - v(test_outp)) * 1e6 / v(test_outp)
let output_gate_ohm = output_gate[common_index]
let vocm = (v(outp) + v(outn)) / 2
let vocm_v = vocm[common_index]
print output_gate_ohm vocm_v
wrdata testmode.data v(outp) v(outn) v(test_outp) v(test_outn)
.endc
.end
