# Worst slack at each corner

# The final report gives the worst slack over both corners. Add each
# corner's own to its metrics and to a report of the worst endpoints.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $slack_report w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $corner $side]]
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
    puts $channel [format "%s %s worst slack %.4f" $corner $check $slack]
  }
}
close $channel

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner -format end >> $slack_report
  }
}
