# Port budgets and the forwarded word clock follow the built tree, so the SDC is
# read again here and timing repaired against it.
set ::clock_tree_built 1
source $::env(RX_DIGITAL_SDC)
estimate_parasitics -placement
set ::env(SETUP_SLACK_MARGIN) $::env(POST_CTS_SETUP_MARGIN)
repair_timing_helper
detailed_placement
check_placement -verbose
