# One Liberty corner on the routed block at each clk250 period, as sign-off times it
foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_REPORTS FLOW_PERIODS} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
if {[info exists ::env(FLOW_SPEF)] && $::env(FLOW_SPEF) ne ""} {
  read_spef $::env(FLOW_SPEF)
} else {
  source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
  estimate_parasitics -placement
}
set ::clock_tree_built 1
set reports $::env(FLOW_REPORTS)

# size
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
puts "== size"
puts "cells $cells"
puts [format "cell_area_um2 %.0f" $area]
puts [format "core_area_um2 %.0f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]

# each period in turn
# Sourcing the SDC again replaces every constraint it set, since each later command names the
# same clocks, ports and options.
foreach clock_period $::env(FLOW_PERIODS) {
  set ::clk250_period $clock_period
  source $::env(FLOW_SDC)
  set prefix $reports/$clock_period
  write_sdc -no_timestamp $prefix-applied.sdc
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $prefix-setup_paths.rpt
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $prefix-hold_paths.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $prefix-electrical.rpt
  check_setup -verbose > $prefix-check_setup.rpt
  puts "== period $clock_period"
  puts "== setup"
  report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format end -digits 4
  puts "== hold"
  report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 -format end -digits 4
  puts "== worst"
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
}
