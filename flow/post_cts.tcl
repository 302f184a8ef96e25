# Run by the stock flow after the clock tree is built (POST_CTS_TCL; the flow's own post-tree repair
# is skipped, SKIP_CTS_REPAIR_TIMING = 1). The SDC is read again with the tree marked built, so that
# its port budgets count from the clocks' mean arrival at the registers; then setup and hold are
# repaired against those budgets at both corners, and the cells that repair moved are legalised.
set ::clock_tree_built 1
source $::env(AVRIN_SDC)
repair_timing_helper
detailed_placement
