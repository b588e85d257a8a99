pelreadout trim dac steps into held summing nodes
.param code=0
.param calibrating=0

Vsupply vdd 0 {vdd}
Ibias ib 0 10u
Vsum_p sum_p_src 0 0.35
Rsum_p sum_p_src out_p 10
Vsum_n sum_n_src 0 0.35
Rsum_n sum_n_src out_n 10

* code and cal from 50 ohm drivers, each bit in both polarities
.func bit(k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
Vd5 d5_src 0 {vdd * bit(5)}
Vd4 d4_src 0 {vdd * bit(4)}
Vd3 d3_src 0 {vdd * bit(3)}
Vd2 d2_src 0 {vdd * bit(2)}
Vd1 d1_src 0 {vdd * bit(1)}
Vd0 d0_src 0 {vdd * bit(0)}
Vd5_b d5_b_src 0 {vdd * (1 - bit(5))}
Vd4_b d4_b_src 0 {vdd * (1 - bit(4))}
Vd3_b d3_b_src 0 {vdd * (1 - bit(3))}
Vd2_b d2_b_src 0 {vdd * (1 - bit(2))}
Vd1_b d1_b_src 0 {vdd * (1 - bit(1))}
Vd0_b d0_b_src 0 {vdd * (1 - bit(0))}
Vcal cal_src 0 {vdd * calibrating}
Vcal_b cal_b_src 0 {vdd * (1 - calibrating)}
Rd5 d5_src d5 50
Rd4 d4_src d4 50
Rd3 d3_src d3 50
Rd2 d2_src d2 50
Rd1 d1_src d1 50
Rd0 d0_src d0 50
Rd5_b d5_b_src d5_b 50
Rd4_b d4_b_src d4_b 50
Rd3_b d3_b_src d3_b 50
Rd2_b d2_b_src d2_b 50
Rd1_b d1_b_src d1_b 50
Rd0_b d0_b_src d0_b 50
Rcal cal_src cal 50
Rcal_b cal_b_src cal_b 50

xdac vdd 0 ib d5 d4 d3 d2 d1 d0 d5_b d4_b d3_b d2_b d1_b d0_b cal cal_b out_p out_n pelreadout_trimdac

.control
set num_threads=1
op
let step_0 = i(Vsum_p) - i(Vsum_n)
alterparam code=31
* a reset restarts ngspice's CPU count
rusage time
reset
op
let step_31 = i(Vsum_p) - i(Vsum_n)
alterparam code=32
rusage time
reset
op
let step_32 = i(Vsum_p) - i(Vsum_n)
alterparam calibrating=1
rusage time
reset
op
let step_half = i(Vsum_p) - i(Vsum_n)
alterparam calibrating=0
alterparam code=63
rusage time
reset
op
let step_63 = i(Vsum_p) - i(Vsum_n)

* differential current, so one code moves two units
let span_na = 1e9 * (step_63 - op1.step_0)
let lsb_na = span_na / 63
let msb_step_lsb = 1e9 * (op3.step_32 - op2.step_31) / lsb_na
let half_step_lsb = 1e9 * (op3.step_32 - op4.step_half) / lsb_na
echo "span_na = $&span_na"
echo "lsb_na = $&lsb_na"
echo "msb_step_lsb = $&msb_step_lsb"
echo "half_step_lsb = $&half_step_lsb"
.endc
.end
