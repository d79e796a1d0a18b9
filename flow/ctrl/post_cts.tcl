# REPAIR AFTER THE TREE
# SDC_FILE is no longer set at this step, so the constraints come in under
# CTRL_SDC.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
