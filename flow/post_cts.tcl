# Timing repair after the tree

# Read the port budgets again against the built tree
set ::clock_tree_built 1
source $::env(SAHEL_LOGIC_SDC)

# Repair setup and hold, then legalize
repair_timing_helper
detailed_placement
