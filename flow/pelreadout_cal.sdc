current_design pelreadout_cal

create_clock -name clk -period 1000 [get_ports clk]

# the chopping clock's ring output runs at up to 30 MHz with no phase relation to clk. The gate reaches
# cclk through two flops, and clk captures the count a clock after it stops. rst_n rises while osc_en
# holds cclk still, so the recovery of the cclk flops needs no timing.
create_clock -name cclk -period 33.3 [get_ports cclk]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks cclk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input arrives through a buf_2, as the latch outputs do in the core
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# rst_n, chop and gain come from pads. The bench releases rst_n 0.2 us after a rising edge and holds gain,
# and each may move up to half a period after the edge.
set pads [get_ports {rst_n chop gain[*]}]
set_input_delay -clock clk -min 200 $pads
set_input_delay -clock clk -max 500 $pads

# the latches are clocked by tune_clk and offset_clk, so their outputs move no sooner than a register,
# two buf_2 and the latch after the edge, and they have half a period to decide
set latches [get_ports {tune_fast out_high}]
set_input_delay -clock clk -min 0.5 $latches
set_input_delay -clock clk -max 500 $latches

# each output drives a buf_2 and an inv_2 in the core (6.2 fF) and its wire, and must move within
# the first half of the period so that the core's switches and latches settle in the second
set_load 0.01 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max 500 [all_outputs]
