# Corner slack report

# Write the worst slack of each corner
set figures [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $figures "setup_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $figures "hold_${corner}_ns = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $figures

# Keep the worst paths of each corner
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -fields {slew cap net} \
    -format full_clock_expanded >> $paths
}
