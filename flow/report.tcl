# LIBRARIES
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

# DESIGN
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# PARASITICS
source $::env(PLATFORM_DIR)/setRC.tcl
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules

# SLACK
# report_worst_slack takes no corner here, so each corner's endpoints go to a report of their own.
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format end -group_path_count 1 -digits 3 > $::env(REPORTS_DIR)/setup_$corner.rpt
    report_checks -corner $corner -path_delay min -format end -group_path_count 1 -digits 3 > $::env(REPORTS_DIR)/hold_$corner.rpt
}

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# AREA
report_design_area
report_cell_usage
