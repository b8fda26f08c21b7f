# worst paths of each corner, read by figures.py
set report $::env(REPORTS_DIR)/6_corners.rpt
set stream [open $report w]
puts $stream "check_setup"
close $stream
check_setup -verbose >> $report

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "\ncorner $corner, path delay $delay"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format end >> $report
  }
}
