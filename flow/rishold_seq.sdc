current_design rishold_seq

# CLOCK
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# Each output drives a kit buf_2 of the output buffers (1.8 fF) through an estimated 10 fF of route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.012 [all_outputs]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# STATIC INPUTS
# reset_cycles is strapped before cw_on is strobed and held while the count loads it, so no path
# from it is timed. The input delay only marks the pins as constrained.
set static_inputs [get_ports {reset_cycles[*]}]
set_input_delay -clock clk 0.0 $static_inputs
set_false_path -from $static_inputs

# ASYNCHRONOUS INPUTS
# cw_on, test and rst_n are asynchronous to clk. cw_on and test each reach only the first flop of
# their two-flop synchronisers, and rst_n only the clears of its own two. Their edges can fall
# anywhere in the period, so a 10 ns bound on the path from the pin replaces the clocked budget,
# and they have no hold or removal check.
set async_inputs [get_ports {cw_on test rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 10.0
set_false_path -hold -from $async_inputs

# OUTPUTS
# reset and test_out_en go through the output buffers to the switch driver and the test-out
# gates, which are not clocked. A third of the period is left for them.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
