# SDC_FILE is erased before this step, so the constraints come under their own name.
set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
