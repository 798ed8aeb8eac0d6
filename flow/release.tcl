# =============================================================================
# release.tcl        Free the named gates for the clock tree
# =============================================================================

source $::env(DEMKEY_ROOT)/flow/preserve.tcl
demkey_preserve 0
