pelreadout whole-channel calibration and release in the chopped mode
.include cells/pelreadout_core.spice

.param tclk=1u
.param tramp=2u
.param trelease=12.2u
.param vcal=5m
.param vstep=18m

* supply ramp and bench references
Vsupply vsup 0 PWL(0 0 {tramp} {vdd})
Rsupply vsup vdd 0.1
Ibias vdd ibias PWL(0 0 {tramp} 10u)
Vref vref_src 0 {vref}
Rref vref_src vref 10

* detector: 5 mV held through calibration, then zero
Vdet inp_src 0 PWL(0 {vcm+vcal} 78u {vcm+vcal} 78.2u {vcm})
Rdet inp_src inp 700
Vcm inn_src 0 {vcm}
Rcm inn_src inn 10

* clock, reset and gain select from the bench
Vclk clk_src 0 PULSE(0 {vdd} {tclk} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+2n} {vdd})
Rrst rst_src rst_n 50
Vgain1 gain1 0 0
Vgain0 gain0 0 {vdd}

* controller
Vchop chop_src 0 {vdd}
Rchop chop_src chop 50
abridge_in [clk rst_n chop gain1 gain0 tune_fast out_high cclk]
+ [d_clk d_rst_n d_chop d_gain1 d_gain0 d_tune_fast d_out_high d_cclk] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
acontrol [d_clk d_rst_n d_chop d_gain1 d_gain0 d_tune_fast d_out_high d_cclk]
+ [d_cal d_g8 d_g6 d_g4 d_g2 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_f1 d_f0 d_trst d_tchg d_tclk d_oclk d_done
+ d_cen d_crun d_c3 d_c2 d_c1 d_c0 d_e4 d_e3 d_e2 d_e1 d_e0 d_bsrch d_lpf] controller
.model controller d_cosim simulation="$ROOT/build/cosim/pelreadout_cosim.so" delay=10p
abridge_out [d_cal d_g8 d_g6 d_g4 d_g2 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_f1 d_f0 d_trst d_tchg d_tclk d_oclk d_done
+ d_cen d_crun d_c3 d_c2 d_c1 d_c0 d_e4 d_e3 d_e2 d_e1 d_e0 d_bsrch d_lpf]
+ [cal g8 g6 g4 g2 t5 t4 t3 t2 t1 t0 f1 f0 trst tchg tclk oclk done
+ cen crun c3 c2 c1 c0 e4 e3 e2 e1 e0 bsrch lpf] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* bench constants read back by the measurements
Vsense_vdd sense_vdd 0 {vdd}
Vsense_step sense_step 0 {vstep}
Vsense_clk sense_clk 0 {tclk}
Vsense_half sense_half 0 {vdd/2}

xcore vdd 0 inp inn vref ibias out cal g8 g6 g4 g2 t5 t4 t3 t2 t1 t0 f1 f0 trst tchg tclk oclk
+ cen crun c3 c2 c1 c0 e4 e3 e2 e1 e0 bsrch lpf tune_fast out_high cclk pelreadout_core

* column ADC: closed sampling switch into 2 pF
xadc_n out vdd adc_top 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_p out 0 adc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_c adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* the chopping clock's edges need a tight truncation-error bound, as in the chopped step decks
.option trtol=1

.control
set num_threads=1
set wr_vecnames=false
save v(sense_half) v(sense_vdd) v(sense_clk) v(out) v(vref) v(done) v(rst_n) i(Vsupply) v(xcore.ph1)
+ v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(e4) v(e3) v(e2) v(e1) v(e0) v(c3) v(c2) v(c1) v(c0) v(vdd)
tran 10n 90u 0 0.5n
wrdata chop_wave.txt v(out) v(vref) v(xcore.ph1) i(Vsupply)
let supply = v(sense_vdd)[0]
let tclk = v(sense_clk)[0]

meas tran t_release when v(rst_n)=v(sense_half) rise=1
meas tran t_done when v(done)=v(sense_half) rise=1
let done_clocks = ceil((t_done - t_release) / tclk)
echo "done_clocks = $&done_clocks"

meas tran b5 find v(t5) at=77u
meas tran b4 find v(t4) at=77u
meas tran b3 find v(t3) at=77u
meas tran b2 find v(t2) at=77u
meas tran b1 find v(t1) at=77u
meas tran b0 find v(t0) at=77u
let trim_code = (32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0) / supply
echo "trim_code = $&trim_code"
meas tran e4 find v(e4) at=77u
meas tran e3 find v(e3) at=77u
meas tran e2 find v(e2) at=77u
meas tran e1 find v(e1) at=77u
meas tran e0 find v(e0) at=77u
let trim_b_code = (16*e4 + 8*e3 + 4*e2 + 2*e1 + e0) / supply
echo "trim_b_code = $&trim_b_code"
meas tran k3 find v(c3) at=77u
meas tran k2 find v(c2) at=77u
meas tran k1 find v(c1) at=77u
meas tran k0 find v(c0) at=77u
let ctrim_code = (8*k3 + 4*k2 + 2*k1 + k0) / supply
echo "ctrim_code = $&ctrim_code"
rusage time
.endc
.end
