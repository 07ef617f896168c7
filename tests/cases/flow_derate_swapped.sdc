current_design lovpod_ctrl
set_timing_derate -early 1.0500
set_timing_derate -late 0.9500
