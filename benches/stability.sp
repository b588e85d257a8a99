pelreadout loop gain of every feedback amplifier at its real load
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vdet inp_src 0 {vcm}
Rdet inp_src inp 700
Vcm inn_src 0 {vcm}
Rcm inn_src inn 10

* static controls: channel running at gain 8 (postamp gain 2), trim at mid-scale, filter code 10
Vlow low 0 0
Vhigh high 0 {vdd}

* choppers straight
Rph1 high ph1 100
Rph1_b low ph1_b 100
Rph2 low ph2 100
Rph2_b high ph2_b 100

xbias vdd 0 ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clk pelreadout_bias
xsw vdd 0 inp inn low high inp_int inn_int pelreadout_inswitch
xchop vdd 0 inp_int inn_int pre_inp pre_inn ph1 ph1_b ph2 ph2_b pelreadout_chopin
xdac vdd 0 ib_dac high low low low low low low high high high high high low high sum_p sum_n pelreadout_trimdac

* preamp: the probe sits between the output and its own sense divider
xpre vdd 0 pre_inp pre_inn vref pre_out ib_pre sum_p sum_n pre_sense cas_p cas_n ph1 ph1_b ph2 ph2_b pelreadout_preamp
Vprobe_pre pre_out pre_sense dc 0 ac 0
Iprobe_pre 0 pre_out dc 0 ac 0

* postamp at gain 2 through the ladder, loaded by the filter
xpost vdd 0 pre_out fb post_amp ib_post pelreadout_opamp
Vprobe_post post_amp post_out dc 0 ac 0
Iprobe_post 0 post_amp dc 0 ac 0
xladder vdd 0 post_out vref fb high low low low low high high high pelreadout_ladder

* sallen-key filter amplifier
xfilter vdd 0 post_out filt_plus filt_out high low low high pelreadout_skfilter
xfamp vdd 0 filt_plus filt_out famp_amp ib_filt pelreadout_opamp
Vprobe_filt famp_amp filt_out dc 0 ac 0
Iprobe_filt 0 famp_amp dc 0 ac 0
xlpf vdd 0 filt_out vref low high latch_p latch_n pelreadout_latchlpf
xolatch vdd 0 low latch_p latch_n out_q out_q_b pelreadout_latch

* driver into the column ADC: closed sampling switch and 2 pF
xdrv vdd 0 filt_out out drv_amp ib_drv pelreadout_opamp
Vprobe_drv drv_amp out dc 0 ac 0
Iprobe_drv 0 drv_amp dc 0 ac 0
xadc_n out vdd adc_top 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_p out 0 adc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_c adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* the tuner is idle in reset
xtune vdd 0 vref high low low high high low low high ramp half pelreadout_rctune

* signoff's HSPICE mode solves every operating point from a cold start, where Newton never
* settles the closed loops, so go straight to gmin stepping, which starts from zero regardless
.option noopiter

.control
set num_threads=1

* preamp loop
alter Vprobe_pre acmag=1
alter Iprobe_pre acmag=0
ac dec 40 1k 1G
let v_inject = v(pre_out)
let i_inject = i(Vprobe_pre)
alter Vprobe_pre acmag=0
alter Iprobe_pre acmag=1
ac dec 40 1k 1G
let v_second = v(pre_out)
let i_second = i(Vprobe_pre)
let double_injection = 2*(ac1.i_inject*v_second - ac1.v_inject*i_second) + ac1.v_inject + i_second
let loop_gain = -1/(1 - 1/double_injection)
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_preamp when loop_mag=1 fall=1
meas ac phase_preamp find loop_phase at=unity_preamp
let pm_preamp_deg = 180 + phase_preamp
echo "pm_preamp_deg = $&pm_preamp_deg"
alter Iprobe_pre acmag=0

* postamp loop
alter Vprobe_post acmag=1
alter Iprobe_post acmag=0
ac dec 40 1k 1G
let v_inject = v(post_amp)
let i_inject = i(Vprobe_post)
alter Vprobe_post acmag=0
alter Iprobe_post acmag=1
ac dec 40 1k 1G
let v_second = v(post_amp)
let i_second = i(Vprobe_post)
let double_injection = 2*(ac3.i_inject*v_second - ac3.v_inject*i_second) + ac3.v_inject + i_second
let loop_gain = -1/(1 - 1/double_injection)
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_postamp when loop_mag=1 fall=1
meas ac phase_postamp find loop_phase at=unity_postamp
let pm_postamp_deg = 180 + phase_postamp
echo "pm_postamp_deg = $&pm_postamp_deg"
alter Iprobe_post acmag=0

* filter loop
alter Vprobe_filt acmag=1
alter Iprobe_filt acmag=0
ac dec 40 1k 1G
let v_inject = v(famp_amp)
let i_inject = i(Vprobe_filt)
alter Vprobe_filt acmag=0
alter Iprobe_filt acmag=1
ac dec 40 1k 1G
let v_second = v(famp_amp)
let i_second = i(Vprobe_filt)
let double_injection = 2*(ac5.i_inject*v_second - ac5.v_inject*i_second) + ac5.v_inject + i_second
let loop_gain = -1/(1 - 1/double_injection)
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_filter when loop_mag=1 fall=1
meas ac phase_filter find loop_phase at=unity_filter
let pm_filter_deg = 180 + phase_filter
echo "pm_filter_deg = $&pm_filter_deg"
alter Iprobe_filt acmag=0

* driver loop
alter Vprobe_drv acmag=1
alter Iprobe_drv acmag=0
ac dec 40 1k 1G
let v_inject = v(drv_amp)
let i_inject = i(Vprobe_drv)
alter Vprobe_drv acmag=0
alter Iprobe_drv acmag=1
ac dec 40 1k 1G
let v_second = v(drv_amp)
let i_second = i(Vprobe_drv)
let double_injection = 2*(ac7.i_inject*v_second - ac7.v_inject*i_second) + ac7.v_inject + i_second
let loop_gain = -1/(1 - 1/double_injection)
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_driver when loop_mag=1 fall=1
meas ac phase_driver find loop_phase at=unity_driver
let pm_driver_deg = 180 + phase_driver
echo "pm_driver_deg = $&pm_driver_deg"
alter Iprobe_drv acmag=0
rusage time
.endc
.end
