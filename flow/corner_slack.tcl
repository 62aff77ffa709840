# Worst setup and hold slack at each corner, beside the flow's finish report
set path $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report [open $path a]
    puts $report "=========================================================================="
    puts $report "$corner report_checks -path_delay $delay"
    puts $report "--------------------------------------------------------------------------"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $path
  }
}
