# Sign-off timing at one corner

proc fail {message} {
  puts stderr "corner_sta: $message"
  exit 1
}

foreach name {CORNER LIBERTY RESULTS SDC} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}
set corner $::env(CORNER)
set results $::env(RESULTS)

# Read one corner and the routed design
if {[catch {
  read_liberty $::env(LIBERTY)
  read_db $results/6_final.odb
  read_spef $results/6_final.spef
} message]} {
  fail $message
}

# Read the SDC with the tree built, so that the port budgets count from the mean clock arrival
if {[catch {
  set ::clock_tree_built 1
  read_sdc $::env(SDC)
  set_propagated_clock [all_clocks]
  set_timing_derate -late 1.05
  set_timing_derate -early 0.95
} message]} {
  fail $message
}

# Report the worst paths and the checks
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures
# An unconstrained design reports an infinite slack, which must fail rather than pass.
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {check slack} [list setup $setup hold $hold] {
  if {abs($slack) > 1.0} { fail "no constrained $check path at $corner" }
}
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]

puts [format "figure setup_slack_ns %.4f" [expr {$setup * 1e9}]]
puts [format "figure hold_slack_ns %.4f" [expr {$hold * 1e9}]]
puts "figure electrical_violations $electrical"
puts "figure antenna_nets [check_antennas]"
exit 0
