# ----------------------------------------------------------------------------
# slack.tcl  Worst slack of the routed register at both corners
# ----------------------------------------------------------------------------

# Design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(CTRL_ODB_FILE)

# Constraints on the tree
# The SDC's port loads are only timed right with the SPEF read after them, and
# its port budgets pick their register from the extracted tree.
read_spef $::env(CTRL_SPEF_FILE)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
read_spef $::env(CTRL_SPEF_FILE)

# Paths
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded \
        -fields {slew cap fanout} -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded \
        -fields {slew cap fanout} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
foreach corner {slow fast} {
    foreach {name side} {setup max hold min} {
        puts [format "slack %s %s %.4f" $name $corner \
            [sta::worst_slack -$side -corner $corner]]
    }
}
