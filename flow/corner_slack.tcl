# Worst slack at each corner

set slack_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    puts $slack_report "$corner $check [sta::format_time [sta::worst_slack_scene $scene $side] 3]"
  }
}
close $slack_report
