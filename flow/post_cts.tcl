# After clock tree synthesis (POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): read the SDC again now that the tree
# exists, so that the clk port budgets count from the tree's mean arrival (flow/constraint.sdc), then the repair
# that the flow's CTS step would have run, and legalisation. The flow unsets SDC_FILE at this step: the path comes
# as IGMARA_SDC (flow/config.mk).
set ::clock_tree_built 1
source $::env(IGMARA_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
