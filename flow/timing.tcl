# Timing of the routed pll_ctrl at one corner

# read the routed block with one corner's Liberty
source [file join [file dirname [info script]] read_routed.tcl]
if {![info exists ::env(TIMING_CORNER)] || $::env(TIMING_CORNER) eq ""} {
  puts stderr "timing: TIMING_CORNER is not set"
  exit 1
}

# write the checks and the worst slacks
set report $::env(REPORT)
puts "timing: corner $::env(TIMING_CORNER), writing $report"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_parasitic_annotation >> $report

# Print an untimed check as inf, since OpenSTA gives it a huge slack.
proc slack_ns {kind} {
  set slack [sta::worst_slack_cmd $kind]
  if {abs($slack) > 1.0} {
    return inf
  }
  return [format %.4f [expr {$slack * 1e9}]]
}
set setup [slack_ns max]
set hold [slack_ns min]
set out [open $report a]
puts $out "corner $::env(TIMING_CORNER)"
puts $out "worst setup slack $setup ns"
puts $out "worst hold slack $hold ns"
close $out
puts "timing: worst setup slack $setup ns, worst hold slack $hold ns"
