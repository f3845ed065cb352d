# DESIGN AND CONSTRAINTS
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PATHS FOR THE LOG
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_checks -path_delay max -from [all_inputs] -format full_clock_expanded

# FIGURES
set figures [open $::env(CORNER_FIGURES) w]
puts $figures [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts $figures [format "hold_slack_ns = %.4f" [worst_slack -min]]
close $figures
