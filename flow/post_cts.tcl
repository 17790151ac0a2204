# port delays follow the built tree, so the SDC is read again before the repair that the flow
# skipped after clock tree synthesis. SDC_FILE is unset by this stage, hence NARCAZ_SDC
set ::clock_tree_built 1
source $::env(NARCAZ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
