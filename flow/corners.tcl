# ------------------------------------------------------------------------------
# corners.tcl   worst slack at each corner, routed antennas
# ------------------------------------------------------------------------------

# Runs at the end of the final report, on the extracted parasitics
set stream [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]

# ---------------------------------------------------------------- slack
# Recovery and removal of the asynchronous reset count as setup and hold
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst {}
    foreach path_end [find_timing_paths -path_delay $delay -corner $corner] {
      set slack [$path_end slack]
      if { $worst eq {} || $slack < $worst } {
        set worst $slack
      }
    }
    if { $worst eq {} } {
      error "no $check path at corner $corner"
    }
    puts $stream "$corner $check [sta::format_time $worst 4]"
  }
}

# ---------------------------------------------------------------- antennas
set antenna_nets [check_antennas -report_file [file join $::env(REPORTS_DIR) 6_antennas.log]]
puts $stream "antenna nets $antenna_nets"
close $stream
