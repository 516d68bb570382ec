rishold test mode DC error at the test-out pads
.include ../spice/rishold.spice
.include channel.spice
.include sequence.spice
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
* the tester drives the test-in pads at the common mode through its own 50 ohm
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9
Vtester_p tester_p 0 0.9
Vtester_n tester_n 0 0.9
Rtester_p tester_p test_inp 50
Rtester_n tester_n test_inn 50

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(test_outp) v(test_outn) v(reset) v(test_out_en)
save @m.xdut.xmux.xnop.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xmux.xpop.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xdut.xmux.xntp.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xmux.xptp.msky130_fd_pr__pfet_01v8_lvt[gds]
tran 2n 16u
meas tran release2 when v(reset)=$&half_vdd fall=2
meas tran enable2 when v(test_out_en)=$&half_vdd rise=2
let enable_delay_ns = (enable2 - release2) * 1e9
print enable_delay_ns

* GATES AND OUTPUT COMMON MODE
* at the end of the run, with the pads connected
let last_index = length(time) - 1
let output_gate = 1 / (@m.xdut.xmux.xnop.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xmux.xpop.msky130_fd_pr__pfet_01v8_lvt[gds])
let input_gate = 1 / (@m.xdut.xmux.xntp.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xmux.xptp.msky130_fd_pr__pfet_01v8_lvt[gds])
let output_gate_ohm = output_gate[last_index]
let input_gate_ohm = input_gate[last_index]
let vocm = (v(outp) + v(outn)) / 2
let vocm_v = vocm[last_index]
print output_gate_ohm input_gate_ohm vocm_v
wrdata testmode.data v(outp) v(outn) v(test_outp) v(test_outn)
.endc
.end
