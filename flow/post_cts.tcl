# Repair after the clock tree

# Read the SDC again so that the port delays see the built tree
set ::clock_tree_built 1
source $::env(SCOLA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalize the repaired cells
detailed_placement
check_placement -verbose
