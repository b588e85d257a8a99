pelreadout second trim dac steps into held cascode sources
.param code=0
.param searching=0

Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
xbias vdd 0 ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clock pelreadout_bias

* unused bias outputs see a diode each
xload_pre ib_pre ib_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_post ib_post ib_post vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_filt ib_filt ib_filt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_drv ib_drv ib_drv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_clock ib_clock ib_clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode sources held near the summing nodes' level
Vcas_p cas_p_src 0 0.35
Rcas_p cas_p_src out_p 10
Vcas_n cas_n_src 0 0.35
Rcas_n cas_n_src out_n 10

* code and srch from 50 ohm drivers, each bit in both polarities
.func bit(k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
Ve4 e4_src 0 {vdd * bit(4)}
Ve3 e3_src 0 {vdd * bit(3)}
Ve2 e2_src 0 {vdd * bit(2)}
Ve1 e1_src 0 {vdd * bit(1)}
Ve0 e0_src 0 {vdd * bit(0)}
Ve4_b e4_b_src 0 {vdd * (1 - bit(4))}
Ve3_b e3_b_src 0 {vdd * (1 - bit(3))}
Ve2_b e2_b_src 0 {vdd * (1 - bit(2))}
Ve1_b e1_b_src 0 {vdd * (1 - bit(1))}
Ve0_b e0_b_src 0 {vdd * (1 - bit(0))}
Vsrch srch_src 0 {vdd * searching}
Vsrch_b srch_b_src 0 {vdd * (1 - searching)}
Re4 e4_src e4 50
Re3 e3_src e3 50
Re2 e2_src e2 50
Re1 e1_src e1 50
Re0 e0_src e0 50
Re4_b e4_b_src e4_b 50
Re3_b e3_b_src e3_b 50
Re2_b e2_b_src e2_b 50
Re1_b e1_b_src e1_b 50
Re0_b e0_b_src e0_b 50
Rsrch srch_src srch 50
Rsrch_b srch_b_src srch_b 50

xdacb vdd 0 ib_dacb e4 e3 e2 e1 e0 e4_b e3_b e2_b e1_b e0_b srch srch_b out_p out_n pelreadout_trimdac_b

.control
set num_threads=1
op
let step_0 = i(Vcas_p) - i(Vcas_n)
alterparam code=15
* a reset restarts ngspice's CPU count
rusage time
reset
op
let step_15 = i(Vcas_p) - i(Vcas_n)
alterparam code=16
rusage time
reset
op
let step_16 = i(Vcas_p) - i(Vcas_n)
alterparam searching=1
rusage time
reset
op
let step_half = i(Vcas_p) - i(Vcas_n)
alterparam searching=0
alterparam code=31
rusage time
reset
op
let step_31 = i(Vcas_p) - i(Vcas_n)

* differential current, so one code moves two units and the half-span is 31 units
let span_na = 1e9 * (step_31 - op1.step_0)
let lsb_na = span_na / 31
let half_span_ua = span_na / 2000
let msb_step_lsb = 1e9 * (op3.step_16 - op2.step_15) / lsb_na
let half_step_lsb = 1e9 * (op3.step_16 - op4.step_half) / lsb_na
echo "half_span_ua = $&half_span_ua"
echo "lsb_na = $&lsb_na"
echo "msb_step_lsb = $&msb_step_lsb"
echo "half_step_lsb = $&half_step_lsb"
rusage time
.endc
.end
