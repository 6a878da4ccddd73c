# gastrel post-tree repair

# Re-read the constraints so that port budgets count from the built tree
set ::clock_tree_built 1
source $::env(GASTREL_SDC)

# Repair at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
