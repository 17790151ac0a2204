# the flow's own reports give the worst slack over both corners together, so each corner's
# setup and hold paths are written apart for the bench
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
sta::redirect_file_begin $report
report_units
sta::redirect_file_end

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -corner $corner -group_path_count 3 \
      -fields {slew cap input} -digits 4 >> $report
  }
}
