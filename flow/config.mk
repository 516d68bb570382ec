export DESIGN_NAME = rishold_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/rishold_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/rishold_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC takes the period in picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 62500

# TIMING CORNERS
# The slow view (1.60 V, 100 C) lies beyond the project's slowest corner, and the fast view
# (1.95 V, -40 C) is the fastest that the kit gives.
SEQ_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.5
