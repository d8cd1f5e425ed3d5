# One Liberty corner on the routed block, as sign-off times it
foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_REPORTS} {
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
source $::env(FLOW_SDC)

set reports $::env(FLOW_REPORTS)
write_sdc -no_timestamp $reports/applied.sdc
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $reports/setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $reports/hold_paths.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt
check_setup -verbose > $reports/check_setup.rpt
puts "== setup"
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format end -digits 4
puts "== hold"
report_checks -path_delay min -group_path_count 100 -endpoint_path_count 1 -format end -digits 4
puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== size"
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
puts "cells $cells"
puts [format "cell_area_um2 %.0f" $area]
puts [format "core_area_um2 %.0f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
