pelreadout datasheet
====================

pelreadout is a readout channel for one column of an imaging sensor, on SKY130. It takes
the detector's differential signal at a common mode of 0.2 to 0.5 V, amplifies it by 8,
16, 24 or 32, band-limits it to 1 MHz with a second-order Bessel response, and drives the
2 pF sampling capacitor of a 12-bit column ADC about the bench's 0.9 V reference. At
power-up it tunes its filter against the 1 MHz clock, nulls its own offset, and asserts
done.

.. code-block:: text

                 cal                                        ftrim[1:0]
   inp --700R--[in switch]--+--[preamp x4]--[postamp x2..8]--[filter 1 MHz]--+--[driver x1]--> out (ADC, 2 pF)
   inn ---------[in switch]-+     ^  (CFIA)     ^ gsel[3:0]                   |
                                  |             |                  [offset latch vs vref]
                         [trim DAC, 6 b]        |                             |
                                  ^             |      [rc tuner]--[tune latch]
                                  |             |                             |
                                trim[5:0] ----[controller pelreadout_cal]<----+---- clk, rst_n, gain[1:0] -> done

Signal chain
------------

A current-feedback instrumentation amplifier (the preamp) has a gain of 4, set by the ratio
of two res_high_po degeneration resistors built from one 525 ohm unit (R1 = 264 ohm,
R2 = 528 ohm). Its input pair is pfet_01v8_lvt, four 200/1 devices a side on 270 uA of tail
current, and its feedback pair is a half-size replica on half the current that senses half
the output and half of vref through matched 2.45 kohm dividers. Each pair sits in an n-well
of its own, held about 0.22 V above the middle of its own degeneration resistor by 5 uA from a
pfet_01v8 source through a 44 kohm res_high_po resistor. The summing nodes are held
near 0.26 V by a divider of vref, sink 450 uA each through degenerated MOS current sources,
and fold through cascodes into a degenerated mirror and a Miller output stage.

The postamp, the filter amplifier and the driver are one two-stage Miller op-amp with a
folded first stage and an nfet_03v3_nvt input pair, so that a follower works from 0.6 to
1.2 V (the follower row of the performance table below). The postamp takes its gain of 2,
4, 6 or 8 from transmission-gate taps on a string of 24 equal 500 ohm res_high_po units
returned to vref. The filter is a unity-gain Sallen-Key section with R1 = R2 = 18 kohm and
C2/C1 = 0.75, and both capacitors carry a 2-bit trim of 0.80, 0.97, 1.13 and 1.30 times
nominal. Both banks are switched by transmission gates.

Calibration
-----------

Calibration starts at the release of rst_n. The inp switch opens and a shunt ties the
preamp's + input to the inn side, so both preamp gates sit at the detector reference
whatever signal the detector holds. The filter code is found first by a two-bit search on
an RC replica, nine filter resistor units charging a copy of the C1 bank from vref for one
clock and compared with vref/2 by a StrongARM latch. The offset is then nulled at gain 32
by a six-bit successive-approximation search on a binary current DAC into the preamp's
summing nodes, decided by a second latch that compares the filter output with vref. The
search keeps or clears each bit, so it would leave up to one LSB on one side. A half-unit
cell of the DAC therefore adds half an LSB while cal is asserted and moves to the other
summing node at release, which centres the residual on zero. The DAC's half-span is at least
4.74 mV at the input at every corner, with an LSB of 0.150 to 0.186 mV (dac_half_span row of
the run in the performance table, preamp and DAC extracted).

.. list-table::
   :header-rows: 1

   * - Clocks after rst_n rises
     - Step
   * - 0 to 1
     - inputs shorted, gain 32, trim 100000, filter code 10
   * - 2 to 7
     - filter tuning, a reset, a charge and a decide clock for each bit
   * - 8 to 11
     - settling at gain 32 with the new filter code
   * - 12 to 29
     - offset search, a set, a settle and a decide clock for each bit
   * - 30
     - short released, user gain selected
   * - 32
     - done asserted

A larger filter code is a larger capacitance. The tune latch answers that the replica is
fast when it has crossed vref/2 by the end of the charge clock, and the bit under test is
then kept. A larger trim code moves the preamp output down, so a trial bit is kept when
the filter output still lies above vref. An asserted rst_n returns every register to its
reset value at any time.

Chopped mode
------------

The chopped mode lowers the channel's 1/f corner. It is selected by holding chop high when
rst_n rises, and the plain mode, with chop low, stays the default. Three chopper sets turn
the preamp's pairs, tails, degeneration and sinks into a square wave at the chopping
frequency: CH1 at the input pair's gates, CH2 at the feedback pair's gates and CH3 between
the summing nodes and the fold cascodes' sources. Each set is four nfet_01v8_lvt switches
with half-size dummies on the complementary phase. CH1 and CH2 break before they make, while
CH3, which carries the fold current, makes before it breaks: each of its switches is driven
by the complement of the other phase, so both of its pairs conduct in the phases' gap. In
the plain mode the sets are held straight, so they are in the path in both modes.

The chopping clock comes from its own block, a current-starved ring oscillator biased from
the bias block, with a four-bit current trim, a divide by two and non-overlapping phases. It
runs only in the chopped mode. At power-up the controller counts the ring's cycles over two
clk periods and trims it by successive approximation, beside the filter tuning, to the
largest code below 12 MHz. The code is held until the next reset, so the clock then follows
the temperature, and a change across the temperature range after calibration can take it
below 11 MHz. The input gates carry about 1.6 pF of MIM each inside CH1, so that their
recharge through the 700 ohm source at every chopper edge takes about as long as that of the
feedback gates through the dividers' taps. The value centres the channel's chopped gain
error between the corners.

With the choppers running, the preamp's own offset leaves it as a square wave, while the
offset of everything after CH3 stays at DC, so calibration uses two DACs. The first DAC stays
on the summing nodes, and a second five-bit DAC with a half-unit cell steers its currents
into the cascodes' sources after CH3. The controller searches the second DAC with the
choppers running and both offset-latch inputs through a low-pass of about 450 kHz, then the
first DAC with the choppers straight, then releases the short with the choppers running.
During calibration the shunt reaches the inn side through 690 ohm, so that CH1 sees the
same source imbalance in the search as in operation.

.. list-table::
   :header-rows: 1

   * - Clocks after rst_n rises
     - Step
   * - 0
     - inputs shorted, gain 32, trim 100000, filter code 10, clock trim 1000, second trim 10000
   * - 1
     - chop sampled, oscillator enabled
   * - 2 to 7
     - filter tuning, as in the plain mode
   * - 2 to 17
     - clock tuning, four bits of four clocks (two counting, one to stop, one to read)
   * - 18 to 21
     - choppers running, latch low-pass in, settling at gain 32
   * - 22 to 36
     - second DAC search, a set, a settle and a decide clock for each bit
   * - 37 to 40
     - choppers straight, latch low-pass out, settling
   * - 41 to 58
     - first DAC search
   * - 59
     - short released, user gain selected, choppers running
   * - 61
     - done asserted

The chopped mode's rows, from the clean-clone CI run of 2c6d15a on 2026-12-26, with the
preamp and the trim DAC extracted and every other block from its schematic. The step-gain,
gain-error, ripple and power rows come from 3.55 us transients of the core at gain 16 with
the controls held at preset codes, the clock trimmed to the lowest code at or above 11 MHz
(low) and the highest at or below 13 MHz (high) of the clock's own bench, and both DAC
codes preset by emulating the two searches on DC points with the choppers straight. The
ripple is the worse of the two input levels, +18 and -18 mV. The clock row is the
controller's own tuning of the oscillator.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - chop_clock (MHz)
     - 11 to 13
     - 11.58
     - 11.51
     - 11.64
     - 11.92
     - 11.52
   * - chop_step_gain_low (%)
     - -2 to 2
     - +0.03
     - +0.98
     - -1.07
     - +0.86
     - +0.01
   * - chop_step_gain_high (%)
     - -2 to 2
     - -0.05
     - +1.24
     - -1.25
     - +1.11
     - -0.07
   * - chop_gain_error_low (%)
     - -1.5 to 1.5
     - +0.04
     - +1.00
     - -1.06
     - +0.89
     - +0.01
   * - chop_gain_error_high (%)
     - -1.5 to 1.5
     - -0.04
     - +1.25
     - -1.24
     - +1.14
     - -0.06
   * - chop_ripple_low (uV)
     - at most 50
     - 44.9
     - 36.3
     - 42.4
     - 35.8
     - 52.5
   * - chop_ripple_high (uV)
     - at most 50
     - 39.4
     - 33.1
     - 36.8
     - 36.2
     - 49.4
   * - chop_power_low (mW, tt only)
     - at most 4.5
     - 4.20
     -
     -
     -
     -
   * - chop_power_high (mW, tt only)
     - at most 4.5
     - 4.22
     -
     -
     -
     -
   * - chop_gain_shift_11mhz (%)
     - at most 0.3
     - 0.22
     - 1.53
     - 0.12
     - 1.52
     - 0.12
   * - chop_gain_shift_13mhz (%)
     - at most 0.3
     - 0.24
     - 2.02
     - 0.16
     - 1.98
     - 0.16
   * - dac_b_half_span (uA)
     - at least 4.14
     - 5.36
     - 4.59
     - 5.33
     - 5.55
     - 5.81
   * - latch_lowpass_settling (us)
     - at most 2
     - 1.42
     - 1.84
     - 1.75
     - 1.90
     - 1.07

The low end of the band ran at 11.08 to 11.51 MHz in the transients and the high end at
12.73 to 12.94 MHz. The ripple misses its 50 uV rms at ff_cold at the low end of the band,
and the preamp's own gain shift misses the 0.3% of its rows at ss_hot and ff_hot, because
CH1's capacitance is centred on the channel's gain-error rows (section "Limitations").
These rows stand in signoff/pending with their figures. The chopping clock's own bench gives
7.5 to 9.3 MHz at code 0 and 14.0 to 16.8 MHz at code 15 at the five corners.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - detector signal and its reference, common mode 0.2 to 0.5 V
   * - vref
     - input
     - 0.9 V output reference
   * - ibias
     - input
     - 10 uA bias current, sunk by the channel
   * - clk
     - input
     - 1 MHz clock, 0 to vdd
   * - rst_n
     - input
     - asynchronous reset, active low; calibration starts at its release
   * - gain[1:0]
     - input
     - 0 to 3 select channel gains 8, 16, 24 and 32 once done is asserted, sampled on clk
   * - out
     - output
     - 0.6 to 1.2 V, into the ADC's 2 pF sampling capacitor
   * - done
     - output
     - asserted when calibration has finished, 0 to vdd from a flip-flop of the controller
   * - chop
     - input
     - high selects the chopped mode; sampled at the first clk edge after rst_n rises, and
       ignored until the next reset

The controller is a logic block whose pins reach the analog core through sky130_fd_sc_hd
buffers and inverters. The analog core, `pelreadout_core`, exposes them as cal, g8, g6,
g4, g2, t5 to t0, f1, f0, trst, tchg, tclk and oclk, with the latch results on tune_fast
and out_high. The chopped mode adds cen (oscillator enable), crun (choppers running), c3 to
c0 (clock trim), e4 to e0 (second trim DAC), bsrch (the second DAC's half unit in its search
position) and lpf (latch low-pass in), and the ring oscillator's buffered output cclk, which
the controller counts.

Test conditions
---------------

Unless a row says otherwise, every figure is taken with the sources and loads below. The
benches feed each signal through a real source impedance, and the driver always works into
the ADC's sampling switch and capacitor.

.. list-table::
   :header-rows: 1

   * - Item
     - Condition
   * - supply
     - vdd of the corner, ramped from zero in 2 us where a bench starts the channel
   * - detector
     - 700 ohm on inp, 10 ohm on inn, common mode of the corner
   * - vref
     - 0.9 V through 10 ohm
   * - ibias
     - 10 uA into the channel
   * - clk and rst_n
     - 0 to vdd through 50 ohm, 2 ns edges, 1 MHz; rst_n released 10 us after the supply
   * - load
     - ADC sampling switch (nfet 4/0.15 and pfet 8/0.15) closed into 2 pF of MIM
   * - gain
     - 16 for offset, step and noise rows
   * - filter code
     - the code that the controller finds on the transistors at the same corner

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
     - Input common mode
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
     - 0.35 V
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
     - 0.2 V
   * - ss_cold
     - slow
     - 1.62 V
     - -20 C
     - high
     - 0.5 V
   * - ff_hot
     - fast
     - 1.62 V
     - 85 C
     - high
     - 0.2 V
   * - ff_cold
     - fast
     - 1.98 V
     - -20 C
     - low
     - 0.2 V

The distortion row is taken at 1.62 V at every corner. Mismatch rows use the fixed seeds 1
to 30, and offset_calibrated_mismatch the seeds 1 to 5.

Performance
-----------

The figures below come from one run of ``.ci/run`` in a clean clone of commit 1c54d49 on
2026-12-25, which ran ``signoff run`` on every configuration in ``signoff/``. The last column
says where each figure comes from. The preamp and the trim DAC were simulated from their
extracted layouts (capacitance only, parallel fingers merged) and every other block from its
schematic with estimated wire loads. The model rows come from the model fitted to block runs
on those netlists, the logic rows from simulations of the RTL, and the flow rows from the
routed controller. Rows with samples give the sigma of 30 fixed-seed mismatch samples, and
offset_calibrated_mismatch the worst of five. Output noise is an estimate from .noise with
the controls held, because ngspice has no periodic noise analysis. ``doc/results.py``
printed the table from that run. The run ended in SIGNOFF PASS on all four configurations,
so every row of the specification is met at every corner except the stretch row of THD,
which gates nothing and is out of reach.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - From
   * - noise_gain16
     - at most 230
     - uV
     - 175.3
     - 196.4
     - 159.1
     - 196.3
     - 153.9
     - schematic, preamp and trimdac extracted
   * - bandwidth_gain8
     - 0.75 to 1.3
     - MHz
     - 0.9958
     - 0.9321
     - 0.982
     - 0.9112
     - 0.9865
     - schematic, preamp and trimdac extracted
   * - bandwidth_gain16
     - 0.75 to 1.3
     - MHz
     - 0.9952
     - 0.9311
     - 0.9812
     - 0.9101
     - 0.9863
     - schematic, preamp and trimdac extracted
   * - bandwidth_gain24
     - 0.75 to 1.3
     - MHz
     - 0.9938
     - 0.9289
     - 0.9796
     - 0.908
     - 0.9856
     - schematic, preamp and trimdac extracted
   * - bandwidth_gain32
     - 0.75 to 1.3
     - MHz
     - 0.9917
     - 0.9259
     - 0.9772
     - 0.905
     - 0.9845
     - schematic, preamp and trimdac extracted
   * - gain_error_gain8
     - -1.5 to 1.5
     - %
     - 0.02859
     - 0.2136
     - -0.4226
     - -0.2974
     - 0.2849
     - schematic, preamp and trimdac extracted
   * - gain_error_gain16
     - -1.5 to 1.5
     - %
     - 0.009996
     - 0.1898
     - -0.439
     - -0.3244
     - 0.2687
     - schematic, preamp and trimdac extracted
   * - gain_error_gain24
     - -1.5 to 1.5
     - %
     - -0.008562
     - 0.1662
     - -0.4555
     - -0.3514
     - 0.2526
     - schematic, preamp and trimdac extracted
   * - gain_error_gain32
     - -1.5 to 1.5
     - %
     - -0.02709
     - 0.1425
     - -0.4719
     - -0.3782
     - 0.2364
     - schematic, preamp and trimdac extracted
   * - offset_calibrated
     - -0.6 to 0.6
     - mV
     - -0.07466
     - -0.07825
     - -0.01919
     - -0.1621
     - -0.05221
     - schematic, preamp and trimdac extracted
   * - offset_calibrated_mismatch
     - -0.6 to 0.6
     - mV
     - -0.2878
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - done_clocks
     - at most 40
     - clocks
     - 32
     - 32
     - 32
     - 32
     - 32
     - schematic, preamp and trimdac extracted
   * - step_gain
     - -2 to 2
     - %
     - 0.2789
     - 0.3908
     - -0.1517
     - -0.1579
     - 0.6236
     - schematic, preamp and trimdac extracted
   * - frame
     - at most 2
     - %
     - 1.631
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - power
     - at most 4.5
     - mW
     - 4.062
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - calibration_yield
     - at least 95
     - %
     - 100
     - 100
     - 100
     - 100
     - 100
     - model, fitted to block runs on the schematic, preamp and trimdac extracted
   * - code_agreement
     - -1 to 1
     - codes
     - 0
     - 0
     - 0
     - 0
     - 0
     - model against a transistor calibration on the schematic, preamp and trimdac extracted
   * - thd_gain8
     - at most -66
     - dBc
     - -50.21
     - -52.65
     - -49.66
     - -53.29
     - -47.77
     - model, fitted to DC sweeps on the schematic, preamp and trimdac extracted
   * - phase_margin_preamp
     - at least 55
     - deg
     - 67.24
     - 70.4
     - 74.61
     - 71.14
     - 64.41
     - schematic, preamp and trimdac extracted
   * - phase_margin_postamp
     - at least 55
     - deg
     - 78.02
     - 81.04
     - 80.96
     - 83.94
     - 73.5
     - schematic, preamp and trimdac extracted
   * - phase_margin_filter
     - at least 55
     - deg
     - 82.77
     - 89.95
     - 76.38
     - 91.76
     - 75.2
     - schematic, preamp and trimdac extracted
   * - phase_margin_driver
     - at least 55
     - deg
     - 87.79
     - 94.46
     - 75.95
     - 96.06
     - 67.87
     - schematic, preamp and trimdac extracted
   * - logic_bench
     - at most 0
     - failures
     - 0
     - 
     - 
     - 
     - 
     - RTL in Verilator and Icarus
   * - logic_reset
     - at most 0
     - outputs
     - 0
     - 
     - 
     - 
     - 
     - RTL in Verilator and Icarus
   * - route_violations
     - at most 0
     - violations
     - 0
     - 
     - 
     - 
     - 
     - OpenROAD flow on sky130_fd_sc_hd
   * - setup_slack_slow
     - at least 0
     - ns
     - 497.4
     - 
     - 
     - 
     - 
     - OpenROAD flow on sky130_fd_sc_hd
   * - hold_slack_slow
     - at least 0
     - ns
     - 0.5523
     - 
     - 
     - 
     - 
     - OpenROAD flow on sky130_fd_sc_hd
   * - setup_slack_fast
     - at least 0
     - ns
     - 499.2
     - 
     - 
     - 
     - 
     - OpenROAD flow on sky130_fd_sc_hd
   * - hold_slack_fast
     - at least 0
     - ns
     - 0.2948
     - 
     - 
     - 
     - 
     - OpenROAD flow on sky130_fd_sc_hd
   * - timing_derate
     - at least 5
     - %
     - 5
     - 
     - 
     - 
     - 
     - OpenROAD flow on sky130_fd_sc_hd
   * - noise_preamp
     - at most 170
     - uV
     - 
     - 158.3
     - 
     - 158.5
     - 
     - schematic, preamp and trimdac extracted
   * - noise_chain
     - at most 105
     - uV
     - 
     - 98.2
     - 
     - 98.28
     - 
     - schematic, preamp and trimdac extracted
   * - follower_range
     - at most 5
     - mV
     - 0.4571
     - 0.8249
     - 0.4498
     - 1.239
     - 0.3158
     - schematic, preamp and trimdac extracted
   * - dac_half_span
     - at least 4.5
     - mV
     - 5.055
     - 4.86
     - 4.858
     - 6.001
     - 4.851
     - schematic, preamp and trimdac extracted
   * - pretrim_sigma
     - at most 1.125 (sigma of 30)
     - mV
     - 0.8284
     - 0.869
     - 0.8331
     - 0.8743
     - 0.7981
     - schematic, preamp and trimdac extracted
   * - preamp_offset_sigma
     - at most 1.06 (sigma of 30)
     - mV
     - 1.007
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - preamp_gain_sigma
     - at most 0.5 (sigma of 30)
     - %
     - 0.2325
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - driver_offset_sigma
     - at most 2 (sigma of 30)
     - mV
     - 1.363
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - latch_offset_sigma
     - at most 4 (sigma of 30)
     - mV
     - 2.514
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - model_yield
     - at least 95
     - %
     - 100
     - 100
     - 100
     - 100
     - 100
     - model, fitted to block runs on the schematic, preamp and trimdac extracted

The planted faults were each caught in the same run. A postamp tap on the wrong ladder node
(``tests/faults/ladder_tap.patch``) moved gain_error_gain24 to -19.8 to -20.4%. Bit 4 of
the trim DAC drawn and netlisted with half its units (``tests/faults/dac_weight.patch``)
took the model_yield row, the model's fit and yield without the calibration transient, to
74 to 81%. Bit 2 of the search kept on the wrong latch
polarity (``tests/faults/sar_polarity.patch``) failed all 365 cases of the logic bench, and
a missing unit in the DAC's MSB array failed LVS in the DAC's own configuration. The
crossings of the specification's ranges that the corners leave out, the mixed processes
among them, were run once outside CI on the design as it stands, and every row held there
(design notes, section "Crossings"). In the same CI run the configuration pelreadout_mixed
gave a gain error of -0.947 to -0.870% at fs, 85 C, vcm 0.2 V and both supplies, and +0.882
to +0.938% at sf, -20 C, high passives, 1.62 V and vcm 0.2 V.

Noise
-----

Output noise at gain 16 from 1 kHz to 10 MHz, in uV rms, from ``make noise-table`` on the
schematic at three corners (run with the cells of the commit of the performance table). The
noise rows of the performance table run on the extracted preamp and agree with these totals
within 0.2 uV. The preamp is the largest term, and inside it the sinks on the summing nodes
and their resistors come first, then the dividers, the input pair and R1. The design notes
give the preamp's devices by role (section "Noise breakdown").


==============================  ======  ======  ======
Block                           tt      ss_hot  ff_hot
==============================  ======  ======  ======
preamp                          142.1   158.2   158.5
700 ohm source                  58.4    61.7    60.6
postamp                         51.2    58.4    58.9
filter amplifier                37.2    44.5    44.7
filter resistors and switches   32.8    37.4    37.4
driver                          30.4    36.8    37.2
ladder                          27.7    33.1    31.4
input switch                    13.3    16.7    14.2
10 ohm inn source               7.0     7.4     7.2
trim DAC                        6.9     7.2     8.3
bias                            5.2     8.7     11.8
total                           175.1   196.2   196.2
==============================  ======  ======  ======

.. image:: noise_tt.png

The output noise density at gain 16, from the noise bench at tt with the drawn blocks
extracted.

.. image:: response_tt.png

The channel's response at each gain, from the ac bench at tt with the drawn blocks
extracted and the filter code that the controller found.

.. image:: calibration_tt.png

Power-up, calibration and the steps to both ends of the output range at gain 16, from the
channel bench at tt with the drawn blocks extracted. ``make plots`` remakes these three
plots and the yield histogram below, which it reads from the last ``make signoff``.


Calibration model
-----------------

The calibration of a whole channel takes a transistor transient of several minutes, so the
yield over many mismatch draws comes from a model in ``model/calibration.py``. The model
bench fits it at each corner from block runs on the same netlists as the other benches (the
preamp and DAC extracted), runs the controller's search on 1000 draws, and checks its final
code against one transistor calibration. The model_yield bench runs the same fit and draws
without the calibration transient. Its row, model_yield, holds the yield to at least 95% at
every corner like calibration_yield, and is the row that the DAC-weight fault must fail, so
that the fault's rerun at five corners needs no whole-channel transient.

Offsets are in mV at the channel's input. The level that the offset latch sees during the
search, and the offset left at gain 16 once the channel is released, are

.. code-block:: text

   D(c)  = sum over b of s_b (c_b - m_b)                    DAC shift from the mid code m = 100000
   x(c)  = V_pre + V_post / A_pre + V_filt / G_32 - h - D(c)
   high  = x(c) > V_latch / G_32
   r     = V_pre + V_post / A_pre + (V_filt + V_drv) / G_16 - D(c)

where c_b is bit b of the trim code, s_b its step (positive where a higher code lowers the
output), h the half-unit shift while cal is asserted, A_pre the preamp's gain, and G_32 and
G_16 the chain's gains to the filter output at gain 32 and to the output at gain 16. The
preamp's gain is its transconductance ratio (input pair over feedback pair, each with its
degeneration) over the feedback divider's 1/2. The search is the controller's: the code
starts at 100000, and from bit 5 down the trial bit is kept when the latch reads high and
cleared when it reads low, and the next bit is set. A draw is within the limit when
``|r| <= 0.6 mV``, and the yield is the share of such draws.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - A_pre
     - offset_preamp deck, +/-20 mV, no mismatch
   * - G_32, G_16
     - the whole chain with its controls held, +/-4 mV at gain 32 and +/-8 mV at gain 16
   * - s_0 to s_5, h
     - dac_step deck, single-bit codes and the mid code with cal released, no mismatch
   * - V_pre
     - offset_preamp deck, seeds 1 to 30, mean and sigma
   * - V_post, V_filt, V_drv
     - offset_driver deck, seeds 1 to 30, one mean and sigma for all three
   * - V_latch
     - offset_latch deck, seeds 1 to 30, mean and sigma

Each draw takes V_pre, V_post, V_filt, V_drv and V_latch from normal distributions with the
fitted means and sigmas, with a fixed seed for the draws. The DAC's steps are the nominal
ones, so its unit mismatch enters only through the preamp's offset at the mid code.

The agreement run calibrates the whole channel with the controller at a mismatch seed whose
offset before trim lies between 2 and 3 mV in magnitude. The bench runs the pretrim deck at
the seeds 110, 46, 72, 102, 109, 127 and 33 in that order, takes the first one whose
offset, referred to the input through the measured chain gain, lies in that window at the
corner being run, and prints it as agreement_seed (how the list was found is in the design
notes). In the run of the tables below the seed was 97 at every corner, at +2.40 to +2.58
mV. The same DC run gives the model that offset, and the model's code is compared with the
transistors'. The latch's own offset at that seed is not known to the model, which takes
the mean, so a difference of one code is expected where the level lies near a decision.

The fitted values and figures below were printed by ``doc/results.py`` from the model bench
of the run in the performance table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - yield_pct
     - 100
     - 100
     - 100
     - 100
     - 100
   * - residual_mean_mv
     - -0.01182
     - -0.04424
     - -0.01743
     - -0.07404
     - 0.0007639
   * - residual_sigma_mv
     - 0.1296
     - 0.1335
     - 0.132
     - 0.1367
     - 0.1287
   * - residual_worst_mv
     - -0.4312
     - -0.4871
     - -0.4296
     - -0.5317
     - 0.4786
   * - lsb_mv
     - 0.1597
     - 0.1534
     - 0.1542
     - 0.1904
     - 0.1527
   * - half_step_mv
     - -0.07743
     - -0.07468
     - -0.07554
     - -0.09148
     - -0.07383
   * - preamp_gain
     - 4.02
     - 4.024
     - 4.002
     - 4.004
     - 4.034
   * - transconductance_ratio
     - 2.01
     - 2.012
     - 2.001
     - 2.002
     - 2.017
   * - chain_gain32
     - 32
     - 32.05
     - 31.85
     - 31.88
     - 32.08
   * - chain_gain16
     - 16.01
     - 16.04
     - 15.94
     - 15.95
     - 16.05
   * - preamp_sigma_mv
     - 1.002
     - 1.058
     - 1.007
     - 1.075
     - 0.9514
   * - opamp_sigma_mv
     - 1.363
     - 1.438
     - 1.42
     - 1.422
     - 1.315
   * - latch_sigma_mv
     - 2.514
     - 2.542
     - 2.518
     - 2.549
     - 2.544
   * - step0_mv
     - 0.1598
     - 0.1534
     - 0.1543
     - 0.1905
     - 0.1528
   * - step1_mv
     - 0.3197
     - 0.3069
     - 0.3086
     - 0.3809
     - 0.3056
   * - step2_mv
     - 0.6393
     - 0.6137
     - 0.6172
     - 0.7618
     - 0.6112
   * - step3_mv
     - 1.278
     - 1.227
     - 1.234
     - 1.523
     - 1.222
   * - step4_mv
     - 2.556
     - 2.454
     - 2.468
     - 3.046
     - 2.444
   * - step5_mv
     - 5.111
     - 4.907
     - 4.934
     - 6.09
     - 4.886
   * - agreement_seed
     - 97
     - 97
     - 97
     - 97
     - 97
   * - pretrim_mv
     - 2.501
     - 2.512
     - 2.577
     - 2.401
     - 2.429
   * - pretrim_tran_mv
     - 2.501
     - 2.512
     - 2.577
     - 2.401
     - 2.429
   * - model_code
     - 47
     - 48
     - 48
     - 44
     - 47
   * - transistor_code
     - 47
     - 48
     - 48
     - 44
     - 47
   * - code_error
     - 0
     - 0
     - 0
     - 0
     - 0

No draw fell outside 0.6 mV at any corner, and the worst came to 0.53 mV at ff_hot. The
residual's sigma of 0.129 to 0.137 mV agrees with the residual budget of the design notes
(0.135 mV in root sum of squares). The model's code agreed with the transistors' exactly at
every corner.

.. image:: yield_histogram.png

The residual at gain 16 after calibration for the 1000 draws at each corner, from the same
run.

Distortion
----------

The distortion row is a model too (``model/distortion.py``). The distortion bench sweeps
the whole chain at gain 8 in DC from -40 to +40 mV of input in 2 mV steps, at 1.62 V, with
the filter code found by the controller, and fits a polynomial of fifth order to the
output. The harmonics of a 100 kHz sine that gives 0.6 Vpp at the output are taken from the
polynomial and weighted by the chain's response at each harmonic from an .ac run. The same
sweep fitted at the preamp, postamp and filter outputs shows that the third harmonic comes
from the preamp. The figures below were printed by ``doc/results.py`` from the run in the
performance table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - thd_dbc
     - -50.21
     - -52.65
     - -49.66
     - -53.29
     - -47.77
   * - hd2_dbc
     - -84.75
     - -77.91
     - -76.31
     - -69.31
     - -84.15
   * - hd3_dbc
     - -50.21
     - -52.66
     - -49.67
     - -53.4
     - -47.77
   * - hd5_dbc
     - -86.69
     - -91.53
     - -85.12
     - -93.49
     - -81.88
   * - input_mvpp
     - 74.52
     - 74.59
     - 74.83
     - 75.03
     - 74.08
   * - gain
     - 8.003
     - 8.016
     - 7.966
     - 7.974
     - 8.027
   * - fit_residual_mv
     - 0.0002867
     - 0.0001362
     - 0.0003934
     - 0.0003903
     - 0.0006979
   * - fit_residual_max_mv
     - 0.0006206
     - 0.0004113
     - 0.0008099
     - 0.001136
     - 0.001398
   * - thd_static_preamp_dbc
     - -49.96
     - -52.34
     - -49.42
     - -52.84
     - -47.52

The THD row asks for -66 dBc and is not met at any corner. It is a stretch row, so it gates
nothing, and it stays listed as unmet. The preamp's feedback pair carries half the input
pair's current and swings twice as far on it, so its third harmonic does not cancel the
input pair's (design review, P1). A full-size feedback pair with a 1/4 divider cancels it,
and gave -72.7 dBc or better at every corner on the schematic, but its noise and power
miss the noise budget and the power row (design notes, "Third harmonic at gain 8").

``make thd-check`` checks the model against a transistor transient at tt and 1.62 V: 100
periods of a 75 mVpp sine at 100 kHz, with an FFT of the last four, on the extracted preamp
and DAC. Run once while designing, on the cells of commit 0911e7d, before the preamp's well
bias, it gave -50.34 dBc of THD at 0.604 Vpp (third harmonic -50.37 dBc, second -72.97 dBc),
0.22 dB above that commit's model figure of -50.56 dBc at tt. It was not rerun on the cells as
they stand, whose model figure at tt is -50.21 dBc. Its second harmonic rose from -77.9 to
-73.0 dBc when the C2 trim switches moved to the plus node (design notes, section
"Filter"), so those switches, which a DC model cannot see, give most of it.

Controller
----------

``rtl/pelreadout_cal.sv`` is the controller. It runs in every whole-channel bench through
d_cosim and Verilator, and it has benches of its own.

The logic bench (``benches/logic.py``, with ``logic_bench.sv``) builds the controller in
Verilator around a model of the channel. The offset latch answers from the trim code against
an offset, sampled on offset_clk, and the tune latch from an exponential replica charged only
while tune_chg is high, sampled on tune_clk. Its 365 cases cover offsets from -34 to +34 LSB
in quarter steps, with exact ties, offsets far beyond the span at both ends, RC products of
0.74 to 1.32 of nominal with the points on both sides of each decision, every gain before
and after done, and reset asserted at every clock from 1 to 34 with the clock high and low.
Every case checks the final codes, the tuned bandwidth, the clocks of each step, cal and
done against the calibration sequence on every clock. The reset test compiles the same
controller in Icarus Verilog with every input and all state unknown, asserts rst_n, and
counts the output bits that are still unknown. Outputs that depend by design on gain,
tune_fast or out_high are not counted while those inputs are left unknown after the
release.

The flow bench (``flow/flow.py``) takes the controller through the stock OpenROAD flow on
sky130_fd_sc_hd with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners and then times each corner alone in OpenSTA from the routed design and its
parasitics, with a 5% derate on cell and net delays. The constraints
(``flow/pelreadout_cal.sdc``) give half the clock period to the inputs and outputs. The routed block is 6158 um2 with 403
instances, tap and fill cells included, and its results are rows of the performance table.
Layout
------

The preamp and the trim DAC are drawn by two Magic Tcl scripts in ``layout/`` that place
the kit's device generators and wire them, and ``make layout`` writes their GDS under
``build/layout/``. Each passes zero DRC errors in the kit's KLayout deck and in Magic's
full rules, and matches its schematic in LVS, in a signoff configuration of its own
(``signoff/pelreadout_preamp.toml``, ``signoff/pelreadout_trimdac.toml``). The channel's
benches simulate both from Magic's capacitance extraction, and every other block from its
schematic with estimated wire loads. ``make merged`` writes that extraction with each set
of parallel fingers as one device of the summed width and finger count, except where the
kit's threshold correction would move by more than 5%, which keeps the DAC's units apart
(design notes, section "Benches"). The preamp then holds 62 devices in place of 769 and the
DAC 81 in place of 133, and every configuration simulates these netlists. The performance
table above was run on Magic's netlists as they come.

The preamp is drawn in two rows of devices about one routing channel. The upper row holds the
p-channel devices. The input pair is a two by four common-centroid array in an n-well of its
own (nw1), and the feedback pair a two by two array in another (nw2). Each pair has a dummy
finger at both ends of each row and is ringed by taps, with a tap strip between its rows and,
in the input pair, one down the middle. The wells' bias stands between the pairs. XMW1 and
XMW2 are the two fingers of one cell about a shared source, in an n-well of their own at vdd,
and under each finger stands its 48 um resistor (XRW1 or XRW2) as one straight strip. Each
drain, the upper head of its resistor and its pair's tap ring are joined directly, so nw1 and
nw2 need no track, and the lower heads run to the tracks of w1 and w2. The tails stand in
three rows of two. The halves of each input tail sit crosswise in the outer rows, so that
both share the centroid of the block, and the two feedback tails sit side by side in the
middle row. XMPN stands beside the tails in their well. The dividers are interleaved, with
the bias, mirror and output devices in a well above them and XRLd and XRLh beside that well.
XRDo1 and XRDr1 are 0.30 um longer than the other divider units, so each run of equal units
is a cell of its own, at the array's pitch and centred on the others. The lower row holds the
sink resistors, XR7, XRCB and XRZ over the compensation capacitor, the output sink and the
bias sinks with XRCA and XRNB beside them, and R1 and R2 as one row of 14 units
interdigitated with dummy units at its ends. Under R1 and R2 the four sinks stand in one
interleaved row, followed by the fold cascodes.

The pairs' stubs fill the channel down to their own tracks, so nothing that uses their nets
lies under them and their tracks are the highest in the channel. The lower row's stubs run in
metal 4 and cross the upper row's, in metal 3, only where they land on a track, and each row
has a vss track of its own. Two areas are left free for the chopper switches of the chopped
mode (architecture, section "Chopped preamp mode"): a strip 12 um wide over the full height of
the upper row between the feedback pair and the tails, next to the feedback gates, and a
strip 12 um wide between the sinks and the cascodes, next to the summing nodes and the
cascodes' sources.

Every finger is at least 12 um wide, which puts every transistor of the preamp in the kit's
widest model bin (7 um and more per finger), and the schematic carries the drawing's finger
counts and junction areas. The input and feedback pairs' units have five 40 um fingers, the
tails twelve of 27 um, the sinks and the output sink 62.5 um fingers, XMPB and XMPC one
finger of 24 um each, and XMW1 and XMW2 one of 12 um each, with half of their shared source
junction each. XMPN, which feeds the sink reference, has one 48 um finger in the same model
bin as the tails' and the reference's, so that the sink and tail currents move alike against
the reference and the fold current holds its value.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Area
     - 38,536 um2 (goal at most 40,000 um2)
     - ``signoff run signoff/pelreadout_preamp.toml`` on commit e15c855
   * - Outline
     - 189.75 by 203.09 um, 1.07 to 1
     - ``make layout`` on commit e15c855, from its log
   * - Devices in Magic's extraction
     - 240 (193 transistor fingers and 8 dummy fingers, 29 resistor units and 6 dummy
       units, 4 capacitor units), against 200 in the drawing of commit 3f609b3 and 769 in
       that of commit 21150ce
     - ``signoff extract signoff/pelreadout_preamp.toml pelreadout_preamp`` on commit
       e15c855
   * - Input-referred noise of the preamp alone, worst corner
     - 10.42 uV at ff_hot (at most 12 uV), extracted
     - ``signoff run signoff/pelreadout_preamp.toml`` on commit e15c855
   * - Gain error of the preamp at tt and at ff_hot
     - 0.2617% and -0.0105% extracted, 0.2617% and -0.0091% on the schematic
     - ``signoff sim signoff/pelreadout.toml offset_preamp --corner tt,ff_hot --samples 0``,
       with and without ``--schematic``, on commit e15c855
   * - Analysis time of the channel transient at tt, preamp and trim DAC extracted
     - 214 s
     - ``signoff sim signoff/pelreadout.toml channel --corner tt --samples 0`` on commit
       e15c855

.. image:: pelreadout_preamp_layout.png

The DAC's 63 units, the two units of its half cell and 40 dummies form one array of seven by
fifteen. The bit-0 unit sits at the centre and every other bit is placed in pairs that are
symmetric about it, bit 5 nearest the centre. The steering switches lie below the array and
the reference device above it.

.. image:: pelreadout_trimdac_layout.png

``doc/layout.py`` draws both pictures from the built GDS.

Limitations
-----------

- THD at gain 8 and full scale is -48 to -53 dBc against the stretch row's -66 dBc, set by
  the preamp (section "Distortion"). The feedback pair that would meet it costs more noise
  and power than the binding rows leave.
- The model's offsets are normal distributions fitted to 30 seeds a block. Over 300 seeds
  at tt the chain's offset before trim had a sigma 15% above that of the first 30 (design
  notes, section "Calibration model").
- The model takes the DAC's steps without mismatch and the latch at its mean offset in the
  agreement run.
- Noise is an estimate from .noise with the controls held, because ngspice has no periodic
  noise analysis and its devices are silent in transient.
- The preamp's wells are held through 44 kohm, not by the low-impedance midpoints of R1 and
  R2. With an estimated 0.4 pF from each well to the substrate, substrate noise reaches the
  preamp's output about 35 times more strongly at 1 MHz than with the wells at the
  midpoints (1.8e-3, from the review of the well bias on its 60 kohm predecessor). No bench
  carries substrate noise.
- Only the preamp, with CH2 and CH3, and the trim DAC are drawn. Every other block,
  the chopped mode's new blocks among them, is simulated from its schematic with estimated
  wire loads, and extraction is capacitance only.
- In the chopped mode the preamp's gain moves with the chopping frequency, the corner and
  the input common mode, because the chopper edges recharge the pairs' gate capacitance
  through unequal sources: the 700 ohm detector at the input gates, the dividers' taps at
  the feedback gates. CH1's capacitance centres the channel's chopped gain error between
  the corners, so the preamp alone moves by up to 2% against the 0.3% of its own row, and
  the mode assumes the 700 ohm source (design notes, "Chopped gain against the straight
  gain").
- The chopped mode's ripple at the driver's output is above its 50 uV rms at ff_cold at the
  low end of the band, carried by the chopping frequency and its second harmonic, which the
  Sallen-Key section's stopband passes.
- The chopped mode's noise is not yet estimated, and its postamp is still the op-amp, whose
  input pair's flicker then dominates the density at 1 kHz. The calibration model does not
  yet follow the two searches.
- The chopped mode's whole calibration takes over an hour of CPU a transient, so CI runs it
  only in parts: the controller's sequence in the logic bench, the clock's tuning with the
  controller, and short transients from preset codes (section "Chopped mode").
- The clean-clone CI run of 4263059 took 200.1 minutes of CPU against the 60 that CI aims at,
  with the frame's transient at 182 s against its 120 s and the chopped step benches at
  about half of the whole (README, section "Results").
- ngspice solves every DC point from a cold start in signoff's compatibility mode and finds
  it by gmin stepping, about 500 iterations of the whole netlist (design notes, section "DC
  points in the kit's compatibility mode").
- The controller's flow times both Liberty corners with one parasitic extraction, and its
  input and output delays are read from the core and the benches, not from a system
  budget.
- The agreement seeds were found by a scan on the netlists of the time. A change to a cell
  or a layout reorders the mismatch draws and can move all seven out of the 2 to 3 mV
  window, and the model bench then fails until the scan is made again.
