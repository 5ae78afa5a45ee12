# PORT DELAYS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(SCAN_SDC_FILE)

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
