# Timing repair after the clock tree

# Re-read the constraints so the port budgets count from the built tree.
set ::clock_tree_built 1
source $::env(MENFLAT_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
