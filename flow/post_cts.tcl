# Lofter test logic: after clock tree synthesis (the flow's POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1).
# The SDC is read again with the tree built, so that its port budgets count from the tree's mean clock
# arrival, and timing is then repaired at both corners (setup, and hold to HOLD_SLACK_MARGIN), as the
# flow's clock tree step would have done before the budgets moved.
set ::clock_tree_built 1
source $::env(LOFTER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
