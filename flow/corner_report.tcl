# Slack at each corner

# Write the worst setup and hold slack of every path group at each corner, derates applied
set report $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $report w]
close $handle
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $report a]
    puts $handle "corner $corner $check"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
