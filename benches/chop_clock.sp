pelreadout chopping clock tuned by the controller
.include cells/pelreadout_core.spice

.param tclk=1u
.param trelease=2.2u

Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
Vsense_half sense_half 0 {vdd/2}
xbias vdd 0 ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clk pelreadout_bias

* clock, reset and the mode from the bench, latch decisions held low
Vclk clk_src 0 PULSE(0 {vdd} {tclk} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+2n} {vdd})
Rrst rst_src rst_n 50
Vchop chop_src 0 {vdd}
Rchop chop_src chop 50
Vlow low 0 0
Rgain1 low gain1 100
Rgain0 low gain0 100
Rtune low tune_fast 100
Rout low out_high 100

* controller
abridge_in [clk rst_n chop gain1 gain0 tune_fast out_high cclk]
+ [d_clk d_rst_n d_chop d_gain1 d_gain0 d_tune_fast d_out_high d_cclk] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
acontrol [d_clk d_rst_n d_chop d_gain1 d_gain0 d_tune_fast d_out_high d_cclk]
+ [d_cal d_g8 d_g6 d_g4 d_g2 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_f1 d_f0 d_trst d_tchg d_tclk d_oclk d_done
+ d_cen d_crun d_c3 d_c2 d_c1 d_c0 d_e4 d_e3 d_e2 d_e1 d_e0 d_bsrch d_lpf] controller
.model controller d_cosim simulation="$ROOT/build/cosim/pelreadout_cosim.so" delay=10p
abridge_out [d_cen d_crun d_c3 d_c2 d_c1 d_c0]
+ [cen crun c3 c2 c1 c0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* the core's buffers and the oscillator, its count returned through a buffer
xbcen cen 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_2
xbcrun crun 0 0 vdd vdd chop_run sky130_fd_sc_hd__buf_2
xbc3 c3 0 0 vdd vdd k3 sky130_fd_sc_hd__buf_2
xbc2 c2 0 0 vdd vdd k2 sky130_fd_sc_hd__buf_2
xbc1 c1 0 0 vdd vdd k1 sky130_fd_sc_hd__buf_2
xbc0 c0 0 0 vdd vdd k0 sky130_fd_sc_hd__buf_2
xclk vdd 0 ib_clk osc_en chop_run k3 k2 k1 k0 ph1 ph1_b ph2 ph2_b ring pelreadout_chopclk
xbcclk ring 0 0 vdd vdd cclk sky130_fd_sc_hd__buf_2

* phase loads: CH1 at the detector's common mode, CH2 and CH3 as their switches' gate area
Vcm cm 0 {vcm}
xchin vdd 0 cm cm gate_p gate_n ph1 ph1_b ph2 ph2_b pelreadout_chopin
Rgate_p gate_p cm 700
Rgate_n gate_n cm 700
xload1 ph1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload1b ph1_b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload2 ph2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload2b ph2_b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1
save v(ph1) v(crun) v(sense_half) v(c3) v(c2) v(c1) v(c0) v(vdd)
tran 1n 23u 0 1n
meas tran t_run when v(crun)=v(sense_half) rise=1
meas tran first when v(ph1)=v(sense_half) rise=3 from=$&t_run
meas tran last when v(ph1)=v(sense_half) rise=23 from=$&t_run
let chop_mhz = 20 / (last - first) / 1e6
echo "chop_mhz = $&chop_mhz"
let t_code = t_run + 0.5u
meas tran k3 find v(c3) at=$&t_code
meas tran k2 find v(c2) at=$&t_code
meas tran k1 find v(c1) at=$&t_code
meas tran k0 find v(c0) at=$&t_code
let ctrim_code = (8*k3 + 4*k2 + 2*k1 + k0) / v(vdd)[0]
echo "ctrim_code = $&ctrim_code"
let run_clocks = (t_run - 2.2u) / 1u
echo "run_clocks = $&run_clocks"
rusage time
.endc
.end
