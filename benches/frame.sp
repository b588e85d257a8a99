pelreadout frame at every gain with a sampled ADC load
.include cells/pelreadout_core.spice

.param tclk=1u
.param tramp=2u
.param trelease=12.2u
.param vcal=5m

* supply ramp and bench references
Vsupply vsup 0 PWL(0 0 {tramp} {vdd})
Rsupply vsup vdd 0.1
Ibias vdd ibias PWL(0 0 {tramp} 10u)
Vref vref_src 0 {vref}
Rref vref_src vref 10

* detector frame: after calibration, at gains 8, 16, 24 and 32 in turn, pixels of zero,
* full scale of each sign and half scale of each sign, 4 us each
Vdet inp_src 0 PWL(
+ 0 {vcm+vcal} 41u {vcm+vcal} 41.2u {vcm} 53.800u {vcm}
+ 54.000u {vcm} 57.800u {vcm} 58.000u {vcm+0.3/8} 61.800u {vcm+0.3/8}
+ 62.000u {vcm-0.3/8} 65.800u {vcm-0.3/8} 66.000u {vcm+0.15/8} 69.800u {vcm+0.15/8}
+ 70.000u {vcm-0.15/8} 73.800u {vcm-0.15/8} 74.000u {vcm} 81.800u {vcm}
+ 82.000u {vcm} 85.800u {vcm} 86.000u {vcm+0.3/16} 89.800u {vcm+0.3/16}
+ 90.000u {vcm-0.3/16} 93.800u {vcm-0.3/16} 94.000u {vcm+0.15/16} 97.800u {vcm+0.15/16}
+ 98.000u {vcm-0.15/16} 101.800u {vcm-0.15/16} 102.000u {vcm} 109.800u {vcm}
+ 110.000u {vcm} 113.800u {vcm} 114.000u {vcm+0.3/24} 117.800u {vcm+0.3/24}
+ 118.000u {vcm-0.3/24} 121.800u {vcm-0.3/24} 122.000u {vcm+0.15/24} 125.800u {vcm+0.15/24}
+ 126.000u {vcm-0.15/24} 129.800u {vcm-0.15/24} 130.000u {vcm} 137.800u {vcm}
+ 138.000u {vcm} 141.800u {vcm} 142.000u {vcm+0.3/32} 145.800u {vcm+0.3/32}
+ 146.000u {vcm-0.3/32} 149.800u {vcm-0.3/32} 150.000u {vcm+0.15/32} 153.800u {vcm+0.15/32}
+ 154.000u {vcm-0.15/32} 157.800u {vcm-0.15/32} 158.000u {vcm}
+ )
Vgain1 gain1 0 PWL(
+ 0 0 45.998u 0 46.000u 0 73.998u 0
+ 74.000u 0 101.998u 0 102.000u {vdd} 129.998u {vdd}
+ 130.000u {vdd}
+ )
Vgain0 gain0 0 PWL(
+ 0 {vdd} 45.998u {vdd} 46.000u 0 73.998u 0
+ 74.000u {vdd} 101.998u {vdd} 102.000u 0 129.998u 0
+ 130.000u {vdd}
+ )
Rdet inp_src inp 700
Vcm inn_src 0 {vcm}
Rcm inn_src inn 10

* clock and reset from the bench
Vclk clk_src 0 PULSE(0 {vdd} {tclk} 2n 2n {tclk/2-2n} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease+2n} {vdd})
Rrst rst_src rst_n 50

* controller
Vchop chop_src 0 0
Rchop chop_src chop 50
abridge_in [clk rst_n chop gain1 gain0 tune_fast out_high cclk]
+ [d_clk d_rst_n d_chop d_gain1 d_gain0 d_tune_fast d_out_high d_cclk] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
acontrol [d_clk d_rst_n d_chop d_gain1 d_gain0 d_tune_fast d_out_high d_cclk]
+ [d_cal d_g8 d_g6 d_g4 d_g2 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_f1 d_f0 d_trst d_tchg d_tclk d_oclk d_done
+ d_cen d_crun d_c3 d_c2 d_c1 d_c0 d_e4 d_e3 d_e2 d_e1 d_e0 d_bsrch d_lpf] controller
.model controller d_cosim simulation="$ROOT/build/cosim/pelreadout_cosim.so" delay=10p
abridge_out [d_cal d_g8 d_g6 d_g4 d_g2 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_f1 d_f0 d_trst d_tchg d_tclk d_oclk d_done
+ d_cen d_crun d_c3 d_c2 d_c1 d_c0 d_e4 d_e3 d_e2 d_e1 d_e0 d_bsrch d_lpf]
+ [cal g8 g6 g4 g2 t5 t4 t3 t2 t1 t0 f1 f0 trst tchg tclk oclk done
+ cen crun c3 c2 c1 c0 e4 e3 e2 e1 e0 bsrch lpf] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

xcore vdd 0 inp inn vref ibias out cal g8 g6 g4 g2 t5 t4 t3 t2 t1 t0 f1 f0 trst tchg tclk oclk
+ cen crun c3 c2 c1 c0 e4 e3 e2 e1 e0 bsrch lpf tune_fast out_high cclk pelreadout_core

* column ADC: the sampling switch tracks from 0.3 us into each pixel and holds from 3.5 us, ahead of the next pixel
Vsample sample_src 0 PULSE(0 {vdd} 54.3u 2n 2n 3.2u 4u)
Rsample sample_src sample 50
Vsample_b sample_b_src 0 PULSE({vdd} 0 54.3u 2n 2n 3.2u 4u)
Rsample_b sample_b_src sample_b 50
xadc_n out sample adc_top 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_p out sample_b adc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_c adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
save v(adc_top) v(inp) v(inn)
tran 10n 158u 0 20n

* held samples: gain block g starts at 46 us + 28 us g, its pixels 8 us later
let block = 0
while block < 4
  let pixel = 0
  while pixel < 5
    let when = 46u + 28u * block + 8u + 4u * pixel + 3.6u
    meas tran held find v(adc_top) at=$&when
    meas tran input find v(inp) at=$&when
    meas tran reference find v(inn) at=$&when
    let channel_gain = 8 * (block + 1)
    let detector = input - reference
    echo "$&channel_gain $&detector $&held" >> frame_samples.txt
    let pixel = pixel + 1
  end
  let block = block + 1
end
rusage time
.endc
.end
