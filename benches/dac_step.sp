pelreadout trim dac steps at the preamp output
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vcm inn_src 0 {vcm}
Rcm inn_src inn 10
Rdet inn_src inp 700

* code sources, stepped by alter
Vt5 t5_src 0 0
Vt4 t4_src 0 0
Vt3 t3_src 0 0
Vt2 t2_src 0 0
Vt1 t1_src 0 0
Vt0 t0_src 0 0
Rt5 t5_src t5 100
Rt4 t4_src t4 100
Rt3 t3_src t3 100
Rt2 t2_src t2 100
Rt1 t1_src t1 100
Rt0 t0_src t0 100

* calibration short held on, choppers straight
Vcal cal_src 0 {vdd}
Rcal cal_src cal 100
Vstraight straight_src 0 {vdd}
Vcrossed crossed_src 0 0
Rph1 straight_src ph1 100
Rph1_b crossed_src ph1_b 100
Rph2 crossed_src ph2 100
Rph2_b straight_src ph2_b 100

* control buffers as in the core
xbcal cal 0 0 vdd vdd cal_d sky130_fd_sc_hd__buf_2
xical cal 0 0 vdd vdd cal_db sky130_fd_sc_hd__inv_2
xbt5 t5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xit5 t5 0 0 vdd vdd d5_b sky130_fd_sc_hd__inv_2
xbt4 t4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xit4 t4 0 0 vdd vdd d4_b sky130_fd_sc_hd__inv_2
xbt3 t3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xit3 t3 0 0 vdd vdd d3_b sky130_fd_sc_hd__inv_2
xbt2 t2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xit2 t2 0 0 vdd vdd d2_b sky130_fd_sc_hd__inv_2
xbt1 t1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xit1 t1 0 0 vdd vdd d1_b sky130_fd_sc_hd__inv_2
xbt0 t0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xit0 t0 0 0 vdd vdd d0_b sky130_fd_sc_hd__inv_2

xbias vdd 0 ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clk pelreadout_bias
xsw vdd 0 inp inn cal_d cal_db inp_int inn_int pelreadout_inswitch
xchop vdd 0 inp_int inn_int pre_inp pre_inn ph1 ph1_b ph2 ph2_b pelreadout_chopin
xpre vdd 0 pre_inp pre_inn vref pre_out ib_pre sum_p sum_n pre_out cas_p cas_n ph1 ph1_b ph2 ph2_b pelreadout_preamp
xdac vdd 0 ib_dac d5 d4 d3 d2 d1 d0 d5_b d4_b d3_b d2_b d1_b d0_b cal_d cal_db sum_p sum_n pelreadout_trimdac

* unused bias outputs see their own blocks' diodes
xload_post ib_post ib_post vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_filt ib_filt ib_filt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_drv ib_drv ib_drv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* signoff's HSPICE mode solves every operating point from a cold start, where Newton never
* settles the closed loops, so go straight to gmin stepping, which starts from zero regardless
.option noopiter

.control
set num_threads=1
save v(pre_out) v(vdd)

* results kept in the constant plot across the operating points
setplot const
let supply = vector(1)
let outputs = vector(9)
let released = 0
let index = 0
op
let const.supply[0] = v(vdd)

* preamp output at each code
foreach code 0 1 2 4 8 16 32 31 63
  let level5 = (floor($code / 32) % 2) * const.supply
  let level4 = (floor($code / 16) % 2) * const.supply
  let level3 = (floor($code / 8) % 2) * const.supply
  let level2 = (floor($code / 4) % 2) * const.supply
  let level1 = (floor($code / 2) % 2) * const.supply
  let level0 = ($code % 2) * const.supply
  alter Vt5 dc = $&level5
  alter Vt4 dc = $&level4
  alter Vt3 dc = $&level3
  alter Vt2 dc = $&level2
  alter Vt1 dc = $&level1
  alter Vt0 dc = $&level0
  op
  let const.outputs[const.index] = v(pre_out)
  let const.index = const.index + 1
end

* mid code with the half unit moved back by cal
let level5 = const.supply
alter Vt5 dc = $&level5
alter Vt4 dc = 0
alter Vt3 dc = 0
alter Vt2 dc = 0
alter Vt1 dc = 0
alter Vt0 dc = 0
alter Vcal dc = 0
op
let const.released = v(pre_out)
setplot const

* steps referred to the input, positive where a higher code lowers the output
let step0_mv = 1000 * (outputs[0] - outputs[1]) / 4
let step1_mv = 1000 * (outputs[0] - outputs[2]) / 4
let step2_mv = 1000 * (outputs[0] - outputs[3]) / 4
let step3_mv = 1000 * (outputs[0] - outputs[4]) / 4
let step4_mv = 1000 * (outputs[0] - outputs[5]) / 4
let step5_mv = 1000 * (outputs[0] - outputs[6]) / 4
let full_mv = 1000 * (outputs[0] - outputs[8]) / 4
let lsb_mv = abs(full_mv) / 63
let half_span_mv = abs(full_mv) / 2
let msb_dnl_lsb = 63 * (outputs[7] - outputs[6]) / (outputs[0] - outputs[8]) - 1
let half_step_mv = 1000 * (released - outputs[6]) / 4
echo "step0_mv = $&step0_mv"
echo "step1_mv = $&step1_mv"
echo "step2_mv = $&step2_mv"
echo "step3_mv = $&step3_mv"
echo "step4_mv = $&step4_mv"
echo "step5_mv = $&step5_mv"
echo "lsb_mv = $&lsb_mv"
echo "half_span_mv = $&half_span_mv"
echo "msb_dnl_lsb = $&msb_dnl_lsb"
echo "half_step_mv = $&half_step_mv"
rusage time
.endc
.end
