define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc constraint.sdc
read_spef $::env(RESULTS)/6_final.spef

# SLACK, ONE CORNER AT A TIME
foreach corner {slow fast} {
  puts "setup_slack_ns $corner [expr {[sta::worst_slack_scene $corner max] * 1e9}]"
  puts "hold_slack_ns $corner [expr {[sta::worst_slack_scene $corner min] * 1e9}]"
}

# ELECTRICAL LIMITS
# The counts crash OpenSTA unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
