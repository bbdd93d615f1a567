# ============================================================================
# corner_slack.tcl  Worst setup and hold slack at each corner
# ============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $corner $min_max]
    puts $report [format "%-6s %-5s %s" $corner $check [sta::format_time $slack 4]]
  }
}
close $report
