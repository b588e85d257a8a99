pelreadout op-amp as a follower across the output range
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
xbias vdd 0 ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clk pelreadout_bias
Vin in_src 0 0.9
Rin in_src in 100
xdrv vdd 0 in out out ib_drv pelreadout_opamp

* column ADC: closed sampling switch into 2 pF
xadc_n out vdd adc_top 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_p out 0 adc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_c adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* unused bias outputs see their own blocks' diodes
xload_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_post ib_post ib_post vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_filt ib_filt ib_filt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
dc Vin 0.6 1.2 0.01
let error = abs(v(out) - v(in))
meas dc worst max error
let follower_error_mv = 1000 * worst
echo "follower_error_mv = $&follower_error_mv"
rusage time
.endc
.end
