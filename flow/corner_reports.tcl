# =============================================================================
# corner_reports.tcl -- setup at the slow corner, hold at the fast one
# =============================================================================

# The flow's own reports give the worst path over both corners. These name
# the corner that each figure is judged at.
report_checks -corner slow -path_delay max -group_path_count 5 \
  -format full_clock_expanded > $::env(REPORTS_DIR)/6_slow_setup.rpt
report_checks -corner fast -path_delay min -group_path_count 5 \
  -format full_clock_expanded > $::env(REPORTS_DIR)/6_fast_hold.rpt
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
