# WORST SLACK BY CORNER
# The finish report gives the worst over both corners, and only for setup.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $report [format "%s %s %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}
close $report
