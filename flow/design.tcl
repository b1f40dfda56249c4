# Cells, area and power of the routed pll_ctrl

# read the routed block at the typical corner
source [file join [file dirname [info script]] read_routed.tcl]

# count the cells, leaving out fill
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}

# write the power with the default activity
set report $::env(REPORT)
puts "design: writing $report"
report_power > $report
set out [open $report a]
puts $out "cell_count $cells"
puts $out [format "area_um2 %.1f" $area]
close $out
puts "design: $cells cells, [format %.1f $area] um2"
