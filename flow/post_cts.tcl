# Timing repair after the tree

# Read the constraints again against the built tree
set ::clock_tree_built 1
source $::env(BUNVIC_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
