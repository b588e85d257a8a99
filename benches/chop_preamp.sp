pelreadout preamp gain chopped at both ends of the tuned band against the same preamp straight
Vsupply vdd 0 {vdd}

* 10 uA reference through copies of the bias block's mirror, for the preamp and the postamp
Iref vdd ibias 10u
xref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_pre ib ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_post ib_post ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* detector at +20 mV, then -20 mV after eight periods
.param period = 90.9n chop = 1 edge = 1n gap = 2n
.param half_run = {8 * period}
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vcm inn_src 0 {vcm}
Rcm inn_src inn 10
Vdiff inp_src inn_src PWL(0 0.02 {half_run} 0.02 {half_run + edge} -0.02)
Rdet inp_src inp 700

* phases, straight at the start, and straight throughout with chop = 0
Vph1 ph1_src 0 PULSE({vdd} {vdd * (1 - chop)} {period / 2} {edge} {edge} {period / 2 + gap} {period})
Vph1_b ph1_b_src 0 PULSE(0 {vdd * chop} {period / 2} {edge} {edge} {period / 2 + gap} {period})
Vph2 ph2_src 0 PULSE(0 {vdd * chop} {period / 2 + edge + gap} {edge} {edge} {period / 2 - 2 * edge - gap} {period})
Vph2_b ph2_b_src 0 PULSE({vdd} {vdd * (1 - chop)} {period / 2 + edge + gap} {edge} {edge} {period / 2 - 2 * edge - gap} {period})
Rph1 ph1_src ph1 50
Rph1_b ph1_b_src ph1_b 50
Rph2 ph2_src ph2 50
Rph2_b ph2_b_src ph2_b 50

xchop vdd 0 inp inn pre_inp pre_inn ph1 ph1_b ph2 ph2_b pelreadout_chopin
xpre vdd 0 pre_inp pre_inn vref pre_out ib sum_p sum_n pre_out cas_p cas_n ph1 ph1_b ph2 ph2_b pelreadout_preamp

* postamp's op-amp as the load, here a follower
xpost vdd 0 pre_out post_out post_out ib_post pelreadout_opamp

.option noopiter

.control
set num_threads=1
save v(pre_out)

* straight, then chopped at 11 and 13 MHz, each settled for four periods and averaged over the next four
setplot const
let gains = vector(3)
let index = 0
foreach setting 0 11 13
  if $setting = 0
    alterparam chop = 0
    alterparam period = 76.92n
  else
    alterparam chop = 1
    let period_now = 1 / ($setting * 1e6)
    alterparam period = $&period_now
  end

  * a reset restarts ngspice's CPU count
  rusage time
  reset
  let run_period = 1 / 13e6
  if $setting > 0
    let run_period = 1 / ($setting * 1e6)
  end
  let t_positive = run_period * 4
  let t_step = run_period * 8
  let t_negative = run_period * 12
  let t_stop = run_period * 16
  tran 0.2n $&t_stop
  meas tran out_positive avg v(pre_out) from=$&t_positive to=$&t_step
  meas tran out_negative avg v(pre_out) from=$&t_negative to=$&t_stop
  let const.gains[const.index] = (out_positive - out_negative) / 0.04
  let const.index = const.index + 1
end
setplot const

let gain_straight = gains[0]
let chop_11mhz_pct = 100 * (gains[1] / gains[0] - 1)
let chop_13mhz_pct = 100 * (gains[2] / gains[0] - 1)
let shift_11mhz_pct = abs(chop_11mhz_pct)
let shift_13mhz_pct = abs(chop_13mhz_pct)
echo "gain_straight = $&gain_straight"
echo "chop_11mhz_pct = $&chop_11mhz_pct"
echo "chop_13mhz_pct = $&chop_13mhz_pct"
echo "shift_11mhz_pct = $&shift_11mhz_pct"
echo "shift_13mhz_pct = $&shift_13mhz_pct"
rusage time
.endc
.end
