# =============================================================================
# post_cts.tcl       Timing repair once the clock tree is built
# =============================================================================

# The flow's own repair after the tree is skipped, because it reads the port
# budgets against an ideal clock. SDC_FILE is unset at this step, so the
# constraints come in under a name of their own.
source $::env(DEMKEY_ROOT)/flow/preserve.tcl

set ::clock_tree_built 1
read_sdc $::env(DEMKEY_SDC)
repair_timing_helper
detailed_placement
