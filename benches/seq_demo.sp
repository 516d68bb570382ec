rishold sequencer through d_cosim and the kit buffers
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/seq_buffers.spice
.param vdd=1.8
.param reset_cycles=63

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK AND CONTROL PINS
Vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 500n 0 501n {vdd})
Rrst rst_source rst_n 50
Vcw cw_source 0 pwl(0 0 2.03u 0 2.031u {vdd} 2.23u {vdd} 2.231u 0
+ 20.11u 0 20.111u {vdd} 20.31u {vdd} 20.311u 0
+ 22.07u 0 22.071u {vdd} 22.27u {vdd} 22.271u 0)
Rcw cw_source cw_on 50
Vtest test_source 0 pwl(0 0 1u 0 1.001u {vdd})
Rtest_pin test_source test_pin 50

* RESET LENGTH STRAPS
Vrc6 rc6 0 {vdd*(floor(reset_cycles/64) - 2*floor(reset_cycles/128))}
Vrc5 rc5 0 {vdd*(floor(reset_cycles/32) - 2*floor(reset_cycles/64))}
Vrc4 rc4 0 {vdd*(floor(reset_cycles/16) - 2*floor(reset_cycles/32))}
Vrc3 rc3 0 {vdd*(floor(reset_cycles/8) - 2*floor(reset_cycles/16))}
Vrc2 rc2 0 {vdd*(floor(reset_cycles/4) - 2*floor(reset_cycles/8))}
Vrc1 rc1 0 {vdd*(floor(reset_cycles/2) - 2*floor(reset_cycles/4))}
Vrc0 rc0 0 {vdd*(reset_cycles - 2*floor(reset_cycles/2))}

* SEQUENCER
* Vector nodes go most significant bit first, so clk is in[10] and reset is out[1].
Aseq_in [clk rst_n cw_on test_pin rc6 rc5 rc4 rc3 rc2 rc1 rc0]
+ [clk_d rst_n_d cw_on_d test_d rc6_d rc5_d rc4_d rc3_d rc2_d rc1_d rc0_d] seq_adc
Aseq [clk_d rst_n_d cw_on_d test_d rc6_d rc5_d rc4_d rc3_d rc2_d rc1_d rc0_d]
+ [reset_d test_out_en_d] seq_cosim
Aseq_out [reset_d test_d test_out_en_d] [reset_dac test_dac test_out_en_dac] seq_dac
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rishold_seq.vvp"]
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* KIT BUFFERS
Rreset_dac reset_dac reset_a 100
Rtest_dac test_dac test_a 100
Rtest_out_en_dac test_out_en_dac test_out_en_a 100
Xbuffers reset_a test_a test_out_en_a reset test test_out_en vdd 0 seq_buffers

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
save v(reset) v(test_out_en) v(test)
tran 0.5n 30u
meas tran release1 when v(reset)=$&half_vdd fall=1
meas tran enable1 when v(test_out_en)=$&half_vdd rise=1
meas tran assert2 when v(reset)=$&half_vdd rise=2
meas tran disable2 when v(test_out_en)=$&half_vdd fall=1
meas tran release2 when v(reset)=$&half_vdd fall=2
meas tran enable2 when v(test_out_en)=$&half_vdd rise=2
let release1_us = release1 * 1e6
let enable1_us = enable1 * 1e6
let enable_delay_ns = (enable1 - release1) * 1e9
let powerup_reset_us = (release1 - 0.5e-6) * 1e6
let assert2_latency_ns = (assert2 - 20.11e-6) * 1e9
let disable2_skew_ns = (disable2 - assert2) * 1e9
let release2_latency_ns = (release2 - 22.07e-6) * 1e9
print release1_us enable1_us enable_delay_ns powerup_reset_us
print assert2_latency_ns disable2_skew_ns release2_latency_ns
.endc
.end
