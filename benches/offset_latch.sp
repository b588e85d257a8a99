pelreadout offset latch threshold against vref
Vsupply vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10

* ramp on inp from 2 us, a coarse pass at 2 mV a clock over +/-15 mV, then a fine one at 0.25 mV
* a clock across the coarse bracket, on the grid of a single 0.25 mV ramp; each pass starts at
* -15 mV, since an operating point near the threshold can fail and fall back on a transient one
Vramp ramp_src 0 PWL(0 {vref-15m} 1.5u {vref-15m} 1.6u {vref-15m} 2u {vref-15m} 17u {vref+15m})
Rramp ramp_src inp 100
Vsense_ref sense_ref 0 {vref}

* 1 MHz clock through the core's buffer
Vclk clk_src 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
Rclk clk_src clk_in 50
xboclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xolatch vdd 0 clk inp vref q q_b pelreadout_latch
xboq q 0 0 vdd vdd out_high sky130_fd_sc_hd__buf_2

Vsense_half sense_half 0 {vdd/2}

.control
set num_threads=1
save v(inp) v(vref) v(q) v(sense_half) v(sense_ref)
let v0 = -15m
let slope = 2m
let clocks = 15
let pass = 0
let offset_mv = 0
while pass < 2
  let tstop = (clocks + 3) * 1u
  if pass > 0
    let v_far = reference - 15m
    let v_start = reference + v0
    let t_end = 2u + clocks * 1u
    let v_end = reference + v0 + clocks * slope
    alter @Vramp[pwl] = [ 0 $&v_far 1.5u $&v_far 1.6u $&v_start 2u $&v_start $&t_end $&v_end ]
  end
  tran 10n $&tstop
  linearize v(inp) v(vref) v(q) v(sense_half) v(sense_ref)
  let difference = v(inp) - v(vref)
  let half = v(sense_half)[0]
  let reference = v(sense_ref)[0]
  let per_clock = floor(1u / (time[1] - time[0]) + 0.5)

  * first clock whose decision is still high 400 ns after its edge
  * q can pulse high for a nanosecond as both sides fall together, so it is read late
  let edge = 3
  let flip = 0
  while edge < clocks + 3
    let index = edge * per_clock + floor(0.4 * per_clock)
    if v(q)[index] > half
      let flip = edge
      break
    end
    let edge = edge + 1
  end
  if flip = 0
    echo "Error: no decision went high across the ramp"
    break
  end
  let low_mv = 1000 * difference[(flip - 1) * per_clock]
  let high_mv = 1000 * difference[flip * per_clock]
  if pass = 0
    * fine ramp from 0.5 mV below the coarse bracket to 0.5 mV above it, on the 0.25 mV grid
    let v0 = 1m * floor((low_mv - 0.5) / 0.25 + 0.5) * 0.25
    let slope = 0.25m
    let clocks = floor((high_mv - low_mv + 1) / 0.25 + 0.5)
  else
    * threshold midway between the last low and first high inputs
    let offset_mv = (low_mv + high_mv) / 2
    echo "offset_mv = $&offset_mv"
  end
  let pass = pass + 1
end
rusage time
.endc
.end
