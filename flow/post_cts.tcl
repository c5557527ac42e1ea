# ============================================================================
# post_cts.tcl  timing repair once the clock tree is built
# ============================================================================
# The SDC is read again so that the port delays count from the tree's mean
# arrival, and a load set by it reaches the estimate only when that is redone.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
