# worst slack at each corner, in ns
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [expr { [sta::worst_slack_scene $scene max] * 1e9 }]
  set hold [expr { [sta::worst_slack_scene $scene min] * 1e9 }]
  puts $report [format "%s %.4f %.4f" $corner $setup $hold]
}
close $report
