# Port budgets follow the built tree, so the SDC is read again before timing repair.
# SDC_FILE is no longer set in this stage, so the path comes in OFFLOAD_CTRL_SDC.
set ::clock_tree_built 1
source $::env(OFFLOAD_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
