# Timing repair after the tree, with the port budgets taken against it

# SDC_FILE is unset at this stage, so the constraint file comes in under its own name.
set ::clock_tree_built 1
source $::env(CENSLEW_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
