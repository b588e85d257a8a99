pelreadout whole-channel calibration and step transient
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

* detector: 5 mV held through calibration, then zero and a step to each end of the range
Vdet inp_src 0 PWL(0 {vcm+vcal} 41u {vcm+vcal} 41.2u {vcm} 56u {vcm} 56.2u {vcm+vstep} 68u {vcm+vstep} 68.2u {vcm-vstep})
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
Vchop chop_src 0 0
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

.control
set num_threads=1
save v(sense_half) v(sense_vdd) v(sense_step) v(sense_clk) v(out) v(vref) v(done) v(rst_n) i(Vsupply) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(f1) v(f0) v(vdd)
tran 10n 80u 0 20n
wrdata channel_wave.txt v(out) v(vref) v(done)
let supply = v(sense_vdd)[0]
let vstep = v(sense_step)[0]
let tclk = v(sense_clk)[0]

meas tran t_release when v(rst_n)=v(sense_half) rise=1
meas tran t_done when v(done)=v(sense_half) rise=1
let done_clocks = ceil((t_done - t_release) / tclk)
echo "done_clocks = $&done_clocks"

meas tran out_at_done find v(out) at=t_done
meas tran out_zero avg v(out) from=54u to=55.5u
meas tran ref_zero avg v(vref) from=54u to=55.5u
meas tran out_high avg v(out) from=66.5u to=68u
meas tran out_low avg v(out) from=78.5u to=80u
let gain = (out_high - out_low) / (2 * vstep)
let step_gain_error_pct = 100 * (gain / 16 - 1)
let offset_mv = 1000 * (out_zero - ref_zero) / gain
let done_settle_mv = 1000 * abs(out_at_done - out_zero)
echo "step_gain_error_pct = $&step_gain_error_pct"
echo "offset_mv = $&offset_mv"
echo "done_settle_mv = $&done_settle_mv"

meas tran supply_current avg i(Vsupply) from=50u to=55u
let power_mw = -1000 * supply_current * supply
echo "power_mw = $&power_mw"

meas tran b5 find v(t5) at=55u
meas tran b4 find v(t4) at=55u
meas tran b3 find v(t3) at=55u
meas tran b2 find v(t2) at=55u
meas tran b1 find v(t1) at=55u
meas tran b0 find v(t0) at=55u
meas tran c1 find v(f1) at=55u
meas tran c0 find v(f0) at=55u
let trim_code = (32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0) / supply
let ftrim_code = (2*c1 + c0) / supply
echo "trim_code = $&trim_code"
echo "ftrim_code = $&ftrim_code"
rusage time
.endc
.end
