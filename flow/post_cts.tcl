# the flow has unset SDC_FILE by this step
set ::clock_tree_built 1
source $::env(MONITOR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
