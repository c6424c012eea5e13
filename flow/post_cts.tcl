# sickle_seq: timing repair after clock tree synthesis (ORFS POST_CTS_TCL).
# The SDC is read again with the tree built, so the clock is propagated
# before setup and hold are repaired at both corners.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
