set report [open $::env(REPORTS_DIR)/6_seqflow.rpt w]

proc worst_slack { corner delay } {
  set path [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
  if { $path == "" } {
    return "none"
  }
  return [format "%.4f" [get_property $path slack]]
}

puts $report "setup_slack_slow [worst_slack slow max]"
puts $report "hold_slack_fast [worst_slack fast min]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"

puts $report "antenna_violations [check_antennas]"
close $report

report_checks -path_delay max -corner slow -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_seqflow_setup.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_seqflow_hold.rpt
