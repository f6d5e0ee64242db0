# LIBRARY AND LAYOUT
read_liberty $::env(BIST_LIBERTY)
read_db $::env(BIST_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BIST_RCX_RULES)
adjust_rc -res_factor $::env(BIST_RC_SCALE) -cc_factor $::env(BIST_RC_SCALE) -gndc_factor $::env(BIST_RC_SCALE)
write_spef $::env(BIST_SPEF)
read_spef $::env(BIST_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)
set_propagated_clock [all_clocks]

# 5 % DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port loads set after the first read are timed wrongly until the SPEF is read again.
read_spef $::env(BIST_SPEF)

# REPORTS
report_units
report_checks -path_delay max -group_path_count 10 -endpoint_path_count 1 \
  -format full_clock_expanded -digits 4 > $::env(BIST_REPORT_DIR)/setup.rpt
report_checks -path_delay min -group_path_count 10 -endpoint_path_count 1 \
  -format full_clock_expanded -digits 4 > $::env(BIST_REPORT_DIR)/hold.rpt
