.subckt seq_buffers reset_a test_a test_out_en_a reset test test_out_en vdd vss
* KIT BUFFERS
Xreset reset_a vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
Xtest test_a vss vss vdd vdd test sky130_fd_sc_hd__buf_2
Xtest_out_en test_out_en_a vss vss vdd vdd test_out_en sky130_fd_sc_hd__buf_2

* WIRE LOAD
* channel routes from the floorplan in the README (scripts/floorplan.py, values copied by hand)
Creset reset vss 3f
Ctest test vss 36f
Ctest_out_en test_out_en vss 46f
.ends
