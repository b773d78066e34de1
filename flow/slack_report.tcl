# Worst slack at each corner after extraction

set scale [expr {[sta::time_ui_sta 1.0] * 1e9}]
set report [open $::env(REPORTS_DIR)/cicla_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [expr {[worst_slack -max -corner $corner] * $scale}]
  set hold [expr {[worst_slack -min -corner $corner] * $scale}]
  puts $report [format "corner %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report
puts "Wrote $::env(REPORTS_DIR)/cicla_slack.rpt"
