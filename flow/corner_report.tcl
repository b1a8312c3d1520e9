# worst slack at each corner, in ps
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.2f" $corner [worst_slack -max -corner $corner]]
  puts $report [format "%s hold %.2f" $corner [worst_slack -min -corner $corner]]
}
close $report
