read_liberty $::env(LAVRA_LIBERTY)
read_db $::env(LAVRA_ODB)

set ::lavra_period $::env(LAVRA_PERIOD)
read_sdc $::env(LAVRA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LAVRA_SPEF)

# CONSTRAINTS
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks

# SLACK
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

# ELECTRICAL
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
