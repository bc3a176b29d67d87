# ============================================================================
# post_cts.tcl            Timing repair on the built clock tree
# ============================================================================

# The stock step repairs before the port delays follow the tree, so the constraints are read again
# with propagated clocks and the repair runs here.
set ::clock_tree_built 1
read_sdc $::env(HAZEL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
