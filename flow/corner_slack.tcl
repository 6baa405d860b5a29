# Worst slack at each corner

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set file [open $report w]
foreach corner $::env(CORNERS) {
  puts $file "Corner: $corner"
  puts $file "worst setup slack [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $file "worst hold slack [format %.4f [sta::worst_slack -min -scene $corner]]"
}
close $file
puts "wrote $report"
