# ----------------------------------------------------------------------------
# post_cts.tcl : timing repair once the clock tree is built
# ----------------------------------------------------------------------------

# SDC_FILE is unset at this stage, so the constraints come in under their own
# name. Reading them again with the tree built propagates the clocks.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
