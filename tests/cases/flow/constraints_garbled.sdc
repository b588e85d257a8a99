current_design pelreadout_cal
set_timing_derate -early 0.95OO
set_timing_derate -late 1.0500
