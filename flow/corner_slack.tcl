# Worst setup and hold slack at each corner, with the final parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path eq "" } {
      error "no $check path at corner $corner"
    }
    puts $report [format "%s %s_slack_ns %.4f" $corner $check [expr { [$path slack] * 1e9 }]]
  }
}
close $report
