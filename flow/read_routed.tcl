# Routed pll_ctrl with one Liberty set

# read the block, its constraints and the flow's parasitics
foreach name {ROUTED_ODB ROUTED_SPEF ROUTED_SDC ROUTED_LIBERTY REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "read_routed: $name is not set"
    exit 1
  }
}
foreach liberty $::env(ROUTED_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(ROUTED_ODB)
read_sdc $::env(ROUTED_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)
