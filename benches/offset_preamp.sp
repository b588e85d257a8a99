pelreadout preamp offset and gain at mid-scale trim
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vcm inn_src 0 {vcm}
Rcm inn_src inn 10
Vdiff inp_src inn_src 0
Rdet inp_src inp 700

* static controls: channel running, choppers straight, postamp at gain 2, trim 100000
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rlow low_src low 100
Rhigh high_src high 100

xbias vdd 0 ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clk pelreadout_bias
xsw vdd 0 inp inn low high inp_int inn_int pelreadout_inswitch

* choppers held straight
xchop vdd 0 inp_int inn_int pre_inp pre_inn high low low high pelreadout_chopin
xpre vdd 0 pre_inp pre_inn vref pre_out ib_pre sum_p sum_n pre_out cas_p cas_n high low low high pelreadout_preamp

* trim dac, code 100000
xdac vdd 0 ib_dac d5 d4 d3 d2 d1 d0 d5_b d4_b d3_b d2_b d1_b d0_b low high sum_p sum_n pelreadout_trimdac
Rd5 high d5 100
Rd4 low d4 100
Rd3 low d3 100
Rd2 low d2 100
Rd1 low d1 100
Rd0 low d0 100
Rd5_b low d5_b 100
Rd4_b high d4_b 100
Rd3_b high d3_b 100
Rd2_b high d2_b 100
Rd1_b high d1_b 100
Rd0_b high d0_b 100

* postamp through its ladder, the preamp's load in the core
* gain 2 keeps the postamp inside its output range at the 20 mV points.
xpost vdd 0 pre_out fb post_out ib_post pelreadout_opamp
xladder vdd 0 post_out vref fb high low low low low high high high pelreadout_ladder

* unused bias outputs see their own blocks' diodes
xload_filt ib_filt ib_filt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_drv ib_drv ib_drv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* signoff's HSPICE mode solves every operating point from a cold start, where Newton never
* settles the closed loops, so go straight to gmin stepping, which starts from zero regardless
.option noopiter

.control
set num_threads=1
save v(pre_out) v(vref)

* offset first, so that a run that needs only the offset can stop there
op
let offset_mv = 1000 * (v(pre_out) - v(vref)) / 4
echo "offset_mv = $&offset_mv"

dc Vdiff -0.02 0.02 0.04
let gain = (v(pre_out)[1] - v(pre_out)[0]) / 0.04
let gain_error_pct = 100 * (gain / 4 - 1)
echo "gain_error_pct = $&gain_error_pct"
rusage time
.endc
.end
