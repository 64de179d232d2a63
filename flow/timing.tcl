# Worst slacks of the routed clugain_dec, each at its own corner with the derate of the SDC

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# An output without a finite slack is unconstrained, so it is printed for the check to fail.
foreach port [get_ports -filter "direction == output"] {
  puts "port [get_full_name $port] [get_property $port slack_max] [get_property $port slack_min]"
}

puts "setup_slack_slow [sta::worst_slack -max -corner slow]"
puts "hold_slack_fast [sta::worst_slack -min -corner fast]"
puts "setup_slack_fast [sta::worst_slack -max -corner fast]"
puts "hold_slack_slow [sta::worst_slack -min -corner slow]"

report_checks -path_delay max -corner slow -fields {cap slew}
report_checks -path_delay min -corner fast -fields {cap slew}
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"
