pelreadout latch low-pass into the offset latch
.param lowpass=1
.param clocking=0

Vsupply vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

* the filter amplifier's output, 0.5 mV above vref, with a 10 mV step at 1 us unless clocking
Vin in_src 0 DC {vref + 0.5m} AC 1 PWL(0 {vref + 0.5m} 1u {vref + 0.5m} 1.001u {vref + 0.5m + 10m * (1 - clocking)})
Rin in_src filt_out 100

* lp and lp_b from 50 ohm drivers
Vlp lp_src 0 {vdd * lowpass}
Vlp_b lp_b_src 0 {vdd * (1 - lowpass)}
Rlp lp_src lp 50
Rlp_b lp_b_src lp_b 50

* 1 MHz clock through the core's buffer, held low unless clocking
Vclk clk_src 0 PULSE(0 {vdd * clocking} 1u 2n 2n 498n 1u)
Rclk clk_src clk_in 50
xboclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xlpf vdd 0 filt_out vref lp lp_b latch_p latch_n pelreadout_latchlpf
xolatch vdd 0 clk latch_p latch_n q q_b pelreadout_latch
xboq q 0 0 vdd vdd out_high sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* corner frequency, latch in precharge
op
ac dec 40 10k 100Meg
let gain = vdb(latch_p)
meas ac fc when gain=-3.0103 fall=1
let fc_khz = fc / 1000
echo "fc_khz = $&fc_khz"

* step settling with the latch idle
tran 2n 6u
let difference = v(latch_p) - v(latch_n)
meas tran final find difference at=5.9u
meas tran start find difference at=0.99u
let target = start + 0.99 * (final - start)
meas tran settled when difference=$&target rise=1 td=1u
let settle_us = (settled - 1.001u) * 1e6
echo "settle_us = $&settle_us"
destroy all

* kickback into the filter amplifier's output and at the latch inputs, direct and filtered
* a reset restarts ngspice's CPU count
alterparam clocking=1
alterparam lowpass=0
rusage time
reset
tran 0.1n 4u
meas tran direct_high max v(filt_out) from=2u to=4u
meas tran direct_low min v(filt_out) from=2u to=4u
meas tran direct_sampled find v(latch_p) at=3.999u
meas tran direct_reference find v(latch_n) at=3.999u
let kick_direct_uv = 1e6 * (direct_high - direct_low)
let residual_direct_uv = 1e6 * abs(direct_sampled - direct_reference - 0.5m)
echo "kick_direct_uv = $&kick_direct_uv"
echo "residual_direct_uv = $&residual_direct_uv"
set kick_direct = $&kick_direct_uv
destroy all
alterparam lowpass=1
rusage time
reset
tran 0.1n 4u
meas tran filtered_high max v(filt_out) from=2u to=4u
meas tran filtered_low min v(filt_out) from=2u to=4u
meas tran filtered_sampled find v(latch_p) at=3.999u
meas tran filtered_reference find v(latch_n) at=3.999u
let kick_filtered_uv = 1e6 * (filtered_high - filtered_low)
let residual_filtered_uv = 1e6 * abs(filtered_sampled - filtered_reference - 0.5m)
let kick_attenuation = $kick_direct / kick_filtered_uv
echo "kick_filtered_uv = $&kick_filtered_uv"
echo "residual_filtered_uv = $&residual_filtered_uv"
echo "kick_attenuation = $&kick_attenuation"
rusage time
.endc
.end
