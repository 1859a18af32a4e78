# The finish report gives the worst path over both corners, so each corner's setup and hold
# slack is written apart, after the final extraction.
set corners_report $::env(REPORTS_DIR)/6_corners.rpt
file delete $corners_report

foreach corner $::env(CORNERS) {
  foreach path {max min} {
    set heading [open $corners_report a]
    puts $heading "corner $corner $path"
    close $heading
    report_checks -path_delay $path -corner $corner -format slack_only -digits 4 >> $corners_report
  }
}
