# After the clock tree: the port delays now count from the clocks' mean arrival, so the
# constraints are read again before timing repair, which replaces the stock repair after the
# tree (SKIP_CTS_REPAIR_TIMING). SDC_FILE is unset by this stage; RQ_SDC_FILE names the file.
set ::clock_tree_built 1
source $::env(RQ_SDC_FILE)
# the loads were set again after the parasitics were estimated
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
