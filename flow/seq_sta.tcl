read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX_RULES)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
puts "SETUP"
report_worst_slack -max -digits 4
puts "HOLD"
report_worst_slack -min -digits 4
