* SOLVER
* KLU solves these transient runs about a tenth faster than the default with the same figures.
.option klu

* CLOCK
* The clock reaches nothing but the sequencer's RTL, so it is a 16 MHz ring in the digital domain.
* A pulse source would put four breakpoints in every period and nearly four times the time points.
* The ring holds high until its enable arrives at 11.5 ns and rises at 11.5 ns + k 62.5 ns.
Vclk_run clk_run_source 0 pwl(0 0 10.499n 0 10.5n {vdd})
Aclk_run [clk_run_source] [clk_run] seq_adc
Aclk [clk_run clk_d] clk_d clk_ring
.model clk_ring d_nand rise_delay=31.25n fall_delay=31.25n

* PINS
* a first strobe releases the power-up reset, CW-on comes at t_cw, and rst_n is pulsed low for
* 1 us at t_rearm (by default after every run ends)
.param t_rearm = 1
Vrst rst_source 0 pwl(0 0 0.2u 0 0.201u {vdd} {t_rearm} {vdd} {t_rearm + 1n} 0 {t_rearm + 1u} 0
+ {t_rearm + 1.001u} {vdd})
Rrst rst_source rst_n 50
Vcw cw_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0
+ {t_cw} 0 {t_cw + 1n} {vdd} {t_cw + 0.5u} {vdd} {t_cw + 0.501u} 0)
Rcw cw_source cw_on 50
Vtest test_source 0 {test_mode * vdd}
Rtest test_source test_pin 50

* RESET LENGTH STRAPS
Vrc6 rc6 0 {vdd * (floor(reset_cycles / 64) - 2 * floor(reset_cycles / 128))}
Vrc5 rc5 0 {vdd * (floor(reset_cycles / 32) - 2 * floor(reset_cycles / 64))}
Vrc4 rc4 0 {vdd * (floor(reset_cycles / 16) - 2 * floor(reset_cycles / 32))}
Vrc3 rc3 0 {vdd * (floor(reset_cycles / 8) - 2 * floor(reset_cycles / 16))}
Vrc2 rc2 0 {vdd * (floor(reset_cycles / 4) - 2 * floor(reset_cycles / 8))}
Vrc1 rc1 0 {vdd * (floor(reset_cycles / 2) - 2 * floor(reset_cycles / 4))}
Vrc0 rc0 0 {vdd * (reset_cycles - 2 * floor(reset_cycles / 2))}

* SEQUENCER
* vector nodes go most significant bit first, so clk is in[10] and reset is out[1]. The deck
* includes the model seq_cosim with the build that it runs (sequencer_hold.spice or
* sequencer_short_hold.spice). Its outputs leave seq_delay after the clock edge, more than the
* largest time step (10 ns), so that no output cuts back a step that Icarus has already run past,
* which it cannot undo.
.param seq_delay = 12n
Aseq_in [rst_n cw_on test_pin rc6 rc5 rc4 rc3 rc2 rc1 rc0]
+ [rst_n_d cw_on_d test_d rc6_d rc5_d rc4_d rc3_d rc2_d rc1_d rc0_d] seq_adc
Aseq [clk_d rst_n_d cw_on_d test_d rc6_d rc5_d rc4_d rc3_d rc2_d rc1_d rc0_d]
+ [reset_d test_out_en_d] seq_cosim
Aseq_out [reset_d test_d test_out_en_d] [reset_dac test_dac test_out_en_dac] seq_dac
.model seq_adc adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rreset_dac reset_dac reset_a 100
Rtest_dac test_dac test_a 100
Rtest_out_en_dac test_out_en_dac test_out_en_a 100
