# ---------------------------------------------------------------------------
# post_cts.tcl   timing repair against the built clock tree
# ---------------------------------------------------------------------------

# Read the constraints again with the tree marked as built, so the clock is
# propagated and the port budgets count from the real latency.
set ::clock_tree_built 1
source $::env(WAKE_SEQ_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
