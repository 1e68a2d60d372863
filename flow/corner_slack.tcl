# Worst setup and hold slack of every path group at each corner, on the final extraction.
# Run by the flow after its final report (POST_FINAL_REPORT_TCL); scripts/flow_figures.py reads it.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack] 0]
    if { $path == "" } {
      set slack none
    } else {
      set slack [sta::format_time [$path slack] 4]
    }
    puts $report "$corner $check $slack ns"
  }
}
close $report
