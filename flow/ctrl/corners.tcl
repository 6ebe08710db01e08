# worst setup and hold slack at each corner, on the routed parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner $min_max]]
  }
}
close $report
