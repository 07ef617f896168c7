# WORST PATHS AT EACH CORNER
# The stock report gives the worst slack over both corners, so each corner's
# worst setup and hold paths are written here, with the constraints as loaded.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded -digits 4 >> $corner_report
  }
}
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_corners.sdc
