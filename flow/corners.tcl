# ----------------------------------------------------------------------------
# corners.tcl - worst slack at each corner after extraction
# ----------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check path} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $path]
    puts $report [format "%-6s %-6s %10.4f" $corner $check $slack]
  }
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}
