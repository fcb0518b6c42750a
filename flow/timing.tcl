# trim_sar timing at one corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

# report the constraints' gaps and the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# print the worst slacks
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
