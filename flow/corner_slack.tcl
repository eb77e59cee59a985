# Worst slack at each corner

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set out [open $report w]
puts $out "time unit [sta::unit_scale_suffix time]"

# Write setup and hold for each corner
foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  puts $out "corner $name"
  puts $out "setup_slack [sta::format_time [sta::worst_slack_scene $scene max] 2]"
  puts $out "hold_slack [sta::format_time [sta::worst_slack_scene $scene min] 2]"
}

close $out
puts "Wrote $report"
