# toggles a period of its clock on every input, propagated through the logic
set input_activity 0.1
set_power_activity -input -activity $input_activity

set report $::env(REPORTS_DIR)/simq_corners.rpt
set stream [open $report w]
puts $stream "input activity $input_activity"
close $stream

proc heading { report text } {
  set stream [open $report a]
  puts $stream $text
  close $stream
}

foreach corner $::env(CORNERS) {
  heading $report "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
  heading $report "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
  heading $report "power $corner"
  report_power -scene $corner -digits 6 >> $report
}
heading $report "end"
