# ============================================================================
# post_cts.tcl : timing repair after the clock tree
# ============================================================================

# The flow does not carry SDC_FILE past synthesis, so the SDC comes in under
# a name of its own. Reading it again with the tree built sets propagated
# clocks before the repair.
set ::clock_tree_built 1
source $::env(ABIDQS_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
