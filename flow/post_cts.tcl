# Rebudget the ports on the built tree, then repair

set ::clock_tree_built 1
source $::env(CICLA_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
