current_design pelreadout_cal
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -cell_delay -late -data 1.0400
set_timing_derate -cell_check -early 0.9000
set_timing_derate -net_delay -early 0.9300
set_timing_derate -net_delay -late 1.0700
