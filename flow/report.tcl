set results $::env(RESULTS_DIR)

# DESIGN AT ONE CORNER
read_liberty $::env(CORNER_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# TIMING
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -from [get_ports bit_in] -path_delay min_max -format full_clock_expanded -digits 3
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
set endpoints [sta::endpoint_count]

# ROUTING
set antennas [check_antennas]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}

set report [open $::env(REPORT) w]
puts $report "setup_slack_ns $setup"
puts $report "hold_slack_ns $hold"
puts $report "endpoints $endpoints"
puts $report "antenna_violations $antennas"
puts $report "unrouted_nets $unrouted"
close $report
