# After the clock tree (ORFS POST_CTS_TCL): the port budgets move to the
# registers' mean clock arrival, then setup and hold are repaired against them.
set ::clock_tree_built 1
source $::env(ENCODER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
