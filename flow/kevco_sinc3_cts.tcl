# KEVCO sinc-cubed decimator repair after the clock tree

# Read the port budgets again against the built tree
set ::clock_tree_built 1
source $::env(KEVCO_SINC3_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
