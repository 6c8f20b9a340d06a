# one corner's library alone, so that no clock's latency mixes the slow and fast corners
set corner $::env(BAND_SEARCH_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(BAND_SEARCH_SDC)
set_propagated_clock [all_clocks]
# after the sdc, since a load set later is timed wrongly until the parasitics are read again
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/corner_$corner.rpt
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 >> $report
