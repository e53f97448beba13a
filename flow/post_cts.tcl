# Timing repair on the built tree

# Read the SDC again, so that the port budgets count from the built tree.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

repair_timing_helper

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
detailed_placement
check_placement -verbose
