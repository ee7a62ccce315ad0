# worst path of each path group at each corner, with the SDC's derates
set report $::env(REPORTS_DIR)/6_corner_checks.rpt
file delete -force $report

# report_units writes only to the console
sta::redirect_string_begin
report_units
set units [sta::redirect_string_end]
set channel [open $report w]
puts $channel $units
close $channel

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -digits 3 -format full >> $report
  }
}
