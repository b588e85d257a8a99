pelreadout chopping clock at each trim code

Vsupply vdd 0 {vdd}
Vclock_supply vdd_clock 0 {vdd}
Ibias vdd ibias 10u
xbias vdd 0 ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clock pelreadout_bias

* unused bias outputs see a diode each
xload_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_post ib_post ib_post vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_filt ib_filt ib_filt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_drv ib_drv ib_drv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dacb ib_dacb ib_dacb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* after the idle run en rises at 0.2 us and run at 0.3 us, so the ring runs for a while with the phases held
Ven en_src 0 PWL(0 0 0.2u 0 0.201u 0)
Vrun run_src 0 PWL(0 0 0.3u 0 0.301u {vdd})
Ren en_src en 50
Rrun run_src run 50

* trim code
Vc3 c3_src 0 0
Vc2 c2_src 0 0
Vc1 c1_src 0 0
Vc0 c0_src 0 0
Vsense_vdd sense_vdd 0 {vdd}
Rc3 c3_src c3 50
Rc2 c2_src c2 50
Rc1 c1_src c1 50
Rc0 c0_src c0 50

xclock vdd_clock 0 ib_clock en run c3 c2 c1 c0 ph1 ph1_b ph2 ph2_b cclk pelreadout_chopclk

* choppers on every phase line, and the controller's input buffer on cclk
Cph1 ph1 0 0.5p
Cph1_b ph1_b 0 0.5p
Cph2 ph2 0 0.5p
Cph2_b ph2_b 0 0.5p
xbcclk cclk 0 0 vdd vdd cclk_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(ph1) v(ph1_b) v(ph2) v(ph2_b) v(cclk) vclock_supply#branch v(sense_vdd)
let frequency = vector(16)
let gap_worst = 1000
let duty_worst = 50
let held_worst = 10

* supply current with en low, after the start-up transient of the ring's floating nodes
tran 1n 1u
meas tran idle avg vclock_supply#branch from=0.8u to=1u
let idle_ua = 1e6 * abs(idle)
echo "idle_ua = $&idle_ua"
let supply = v(sense_vdd)[0]
setplot const
let supply = tran1.supply
destroy all

* en on from here, and codes set by alter, since a reset restarts ngspice's CPU count
alter @Ven[pwl] = [ 0 0 0.2u 0 0.201u $&supply ]

let code = 0
while code < 16
  let level = supply * (code - 2 * floor(code / 2))
  alter Vc0 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter Vc1 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter Vc2 dc = $&level
  let level = supply * floor(code / 8)
  alter Vc3 dc = $&level

  tran 1n 1.15u
  let vdd_level = v(ph1)[0]
  let low = 0.1 * vdd_level
  let half = 0.5 * vdd_level
  let high = 0.9 * vdd_level

  * phases held straight while the ring runs with run low
  meas tran held_high min v(ph1) from=0.22u to=0.3u
  meas tran held_low max v(ph2) from=0.22u to=0.3u
  let held_v = (held_high - held_low) / vdd_level
  if held_v < held_worst
    let held_worst = held_v
  end

  * three periods of ph1
  meas tran rise_first when v(ph1)=$&half rise=1 td=0.55u
  meas tran rise_last when v(ph1)=$&half rise=4 td=0.55u
  meas tran fall_first when v(ph1)=$&half fall=1 td=rise_first
  meas tran crossed_first when v(ph2)=$&half rise=1 td=rise_first
  let period = (rise_last - rise_first) / 3
  let frequency[code] = 1e-6 / period

  * duty as the straight state's share of the period, from ph1 rising to ph2 rising
  let duty = 100 * (crossed_first - rise_first) / period
  let ph1_high = 100 * (fall_first - rise_first) / period
  if abs(duty - 50) > abs(duty_worst - 50)
    let duty_worst = duty
  end

  * dead time, both switches of a chopper off: every nfet gate under 10% and every pfet gate over 90%
  meas tran off1_n when v(ph1)=$&low fall=1 td=rise_first
  meas tran off1_p when v(ph1_b)=$&high rise=1 td=rise_first
  meas tran on2_n when v(ph2)=$&low rise=1 td=rise_first
  meas tran on2_p when v(ph2_b)=$&high fall=1 td=rise_first
  let gap12 = ((on2_n + on2_p - abs(on2_n - on2_p)) - (off1_n + off1_p + abs(off1_n - off1_p))) / 2
  meas tran off2_n when v(ph2)=$&low fall=1 td=on2_n
  meas tran off2_p when v(ph2_b)=$&high rise=1 td=on2_n
  meas tran on1_n when v(ph1)=$&low rise=1 td=on2_n
  meas tran on1_p when v(ph1_b)=$&high fall=1 td=on2_n
  let gap21 = ((on1_n + on1_p - abs(on1_n - on1_p)) - (off2_n + off2_p + abs(off2_n - off2_p))) / 2
  let gap_ns = 1e9 * (gap12 + gap21 - abs(gap12 - gap21)) / 2
  if gap_ns < gap_worst
    let gap_worst = gap_ns
  end
  meas tran edge trig v(ph1) val=$&low rise=1 td=fall_first targ v(ph1) val=$&high rise=1 td=fall_first
  let edge_ns = 1e9 * edge
  let chop_mhz = frequency[code]
  echo "code $&code: chop_mhz $&chop_mhz duty_pct $&duty ph1_high_pct $&ph1_high gap_ns $&gap_ns edge_ns $&edge_ns"
  destroy all
  let code = code + 1
end

* band ends and the steps of the codes that reach into 11 to 13 MHz
let chop_low_mhz = frequency[0]
let chop_high_mhz = frequency[15]
echo "chop_low_mhz = $&chop_low_mhz"
echo "chop_high_mhz = $&chop_high_mhz"
let code = 0
while code < 15
  let step_mhz = frequency[code + 1] - frequency[code]
  if frequency[code] < 13 & frequency[code + 1] > 11
    echo "trim_step_mhz = $&step_mhz"
  end
  let code = code + 1
end
echo "gap_ns = $&gap_worst"
echo "duty_pct = $&duty_worst"
echo "held_ratio = $&held_worst"
rusage time
.endc
.end
