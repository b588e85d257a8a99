pelreadout offset latch threshold against vref
Vsupply vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

* slow ramp on inp, 0.25 mV a clock from 15 mV below vref
Vramp ramp_src 0 PWL(0 {vref-0.015} 2u {vref-0.015} 122u {vref+0.015})
Rramp ramp_src inp 100

* 1 MHz clock through the core's buffer
Vclk clk_src 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
Rclk clk_src clk_in 50
xboclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xolatch vdd 0 clk inp vref q q_b pelreadout_latch
xboq q 0 0 vdd vdd out_high sky130_fd_sc_hd__buf_2

Vsense_half sense_half 0 {vdd/2}

.control
set num_threads=1
save v(inp) v(vref) v(q) v(sense_half)
tran 10n 123u
linearize v(inp) v(vref) v(q) v(sense_half)
let difference = v(inp) - v(vref)
let half = v(sense_half)[0]
let per_clock = floor(1u / (time[1] - time[0]) + 0.5)

* first clock whose decision is still high 400 ns after its edge
* q can pulse high for a nanosecond as both sides fall together, so it is read late
let edge = 3
let flip = 0
while edge < 123
  let index = edge * per_clock + floor(0.4 * per_clock)
  if v(q)[index] > half
    let flip = edge
    break
  end
  let edge = edge + 1
end

* threshold midway between the last low and first high inputs
if flip > 0
  let offset_mv = 1000 * (difference[flip * per_clock] + difference[(flip - 1) * per_clock]) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "Error: no decision went high across the ramp"
end
rusage time
.endc
.end
