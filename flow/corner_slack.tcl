# Worst slack of each corner to a tenth of a picosecond, beside the finish report's two decimals
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $stream [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $stream [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $stream
