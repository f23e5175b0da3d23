# Timing repair after the clock tree
# Port budgets count from the tree's mean arrival, so the SDC is read again
# once the tree is built, then setup and hold are repaired at both corners.

set ::clock_tree_built 1
source $::env(TIMBRE_SDC)

# Repair setup and hold
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
