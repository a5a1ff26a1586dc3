# ------------------------------------------------------------------------------
# corner_slack.tcl -- worst slack of each path group at each flow corner
# ------------------------------------------------------------------------------
# Run by the flow after its final report, on the same parasitics and SDC.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach path {max min} {
    set file [open $report a]
    puts $file "corner $corner path $path"
    close $file
    report_checks -path_delay $path -corner $corner -format slack_only -digits 3 >> $report
  }
}
