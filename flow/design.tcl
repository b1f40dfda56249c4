# Cells, area and power of the routed pll_ctrl

# read the routed block at the typical corner
foreach name {DESIGN_ODB DESIGN_SPEF DESIGN_SDC DESIGN_LIBERTY DESIGN_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "design: $name is not set"
    exit 1
  }
}
foreach liberty $::env(DESIGN_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(DESIGN_ODB)
read_sdc $::env(DESIGN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DESIGN_SPEF)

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
set report $::env(DESIGN_REPORT)
puts "design: writing $report"
report_power > $report
set out [open $report a]
puts $out "cell_count $cells"
puts $out [format "area_um2 %.1f" $area]
close $out
puts "design: $cells cells, [format %.1f $area] um2"
