set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper

source $::env(LOGIC_FLOW_DIR)/padding.tcl
detailed_placement
check_placement -verbose
estimate_parasitics -placement
