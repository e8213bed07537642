# ------------------------------------------------------------------------------
# corners.tcl   worst slack at each corner, routed antennas
# ------------------------------------------------------------------------------

# Runs at the end of the final report, on the extracted parasitics
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $report w]

proc report_label { report text } {
  set stream [open $report a]
  puts -nonewline $stream "$text "
  close $stream
}

# ---------------------------------------------------------------- slack
foreach corner $::env(CORNERS) {
  report_label $report "$corner setup"
  report_worst_slack -max -corner $corner -digits 4 >> $report
  report_label $report "$corner hold"
  report_worst_slack -min -corner $corner -digits 4 >> $report
}

# ---------------------------------------------------------------- antennas
set antenna_nets [check_antennas -report_file [file join $::env(REPORTS_DIR) 6_antennas.log]]
set stream [open $report a]
puts $stream "antenna nets $antenna_nets"
close $stream
