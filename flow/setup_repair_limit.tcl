# SETUP REPAIR LIMIT
# The training logic's deep paths fail setup by tens of ns, and the stock
# repair iterates on them for many minutes after the tree and after global
# routing for a few ns of gain. Setup repair is cut to a fixed number of
# iterations here, and hold repair still runs to the end.
proc repair_timing_helper { args } {
  set common {}
  append_env_var common SETUP_SLACK_MARGIN -setup_margin 1
  append_env_var common HOLD_SLACK_MARGIN -hold_margin 1
  append_env_var common TNS_END_PERCENT -repair_tns 1
  append_env_var common SKIP_LAST_GASP -skip_last_gasp 0
  append_env_var common MATCH_CELL_FOOTPRINT -match_cell_footprint 0
  if { [lsearch -exact $args -hold] < 0 } {
    log_cmd repair_timing -setup -max_iterations 100 {*}$common -verbose
  }
  if { [lsearch -exact $args -setup] < 0 } {
    log_cmd repair_timing -hold {*}$common -verbose
  }
}
