# LAYOUT AND ONE LIBRARY
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# CONSTRAINTS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# REPORTS
puts "liberty [file tail $::env(TIMING_LIBERTY)]"
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -min_period -violators -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max capacitance violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
puts "constraint problem count [llength [sta::check_timing_cmd 1 1 1 1 1 1 1]]"
