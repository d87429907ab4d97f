# ----------------------------------------------------------------------------
# post_cts.tcl  Port budgets and timing repair on the built tree
# ----------------------------------------------------------------------------

# Constraints on the tree
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)

# The port loads of the SDC are only timed right once parasitics are
# estimated again after it.
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
