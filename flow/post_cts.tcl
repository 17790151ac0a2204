# port delays follow the built tree, so they are set again before the timing repair that the
# flow skipped after clock tree synthesis; SDC_FILE is no longer set at this stage
set ::clock_tree_built 1
source $::env(NARCAZ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
