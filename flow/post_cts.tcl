# the port delays count from the built tree, so the sdc is read again before timing repair
set ::clock_tree_built 1
source $::env(BAND_SEARCH_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
