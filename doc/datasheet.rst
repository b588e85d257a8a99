pelreadout datasheet
====================

pelreadout is a readout channel for one column of an imaging sensor, on SKY130. It takes
the detector's differential signal at a common mode of 0.2 to 0.5 V, amplifies it by 8,
16, 24 or 32, band-limits it to 1 MHz with a second-order Bessel response, and drives the
2 pF sampling capacitor of a 12-bit column ADC about the bench's 0.9 V reference. At
power-up it tunes its filter against the 1 MHz clock, nulls its own offset, and asserts
done.

Signal chain
------------

A current-feedback instrumentation amplifier (the preamp) has a gain of 4, set by the ratio
of two res_high_po degeneration resistors built from one 525 ohm unit (R1 = 264 ohm,
R2 = 528 ohm). Its input pair is pfet_01v8_lvt, four 200/1 devices a side on 270 uA of tail
current, and its feedback pair is a half-size replica on half the current that senses half
the output and half of vref through matched 2.45 kohm dividers. Each pair sits in an n-well
of its own, tied to the middle of its own degeneration resistor. The summing nodes are held
near 0.26 V by a divider of vref, sink 450 uA each through degenerated MOS current sources,
and fold through cascodes into a degenerated mirror and a Miller output stage.

The postamp, the filter amplifier and the driver are one two-stage Miller op-amp with a
folded first stage and an nfet_03v3_nvt input pair, so that a follower works from 0.6 to
1.2 V (the follower row of the performance table below). The postamp takes its gain of 2,
4, 6 or 8 from transmission-gate taps on a string of 24 equal 500 ohm res_high_po units
returned to vref. The filter is a unity-gain Sallen-Key section with R1 = R2 = 18 kohm and
C2/C1 = 0.75, and both capacitors carry a 2-bit trim of 0.80, 0.97, 1.13 and 1.30 times
nominal.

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
     - 1 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low; calibration starts at its release
   * - gain[1:0]
     - input
     - 0 to 3 select channel gains 8, 16, 24 and 32 once done is asserted
   * - out
     - output
     - 0.6 to 1.2 V, into the ADC's 2 pF sampling capacitor
   * - done
     - output
     - asserted when calibration has finished

The controller is a logic block whose pins reach the analog core through sky130_fd_sc_hd
buffers and inverters. The analog core, `pelreadout_core`, exposes them as cal, g8, g6,
g4, g2, t5 to t0, f1, f0, trst, tchg, tclk and oclk, with the latch results on tune_fast
and out_high.

Performance
-----------

The figures below come from one run of ``.ci/run`` in a clean clone of commit 3026391 on
2026-12-25, which ran ``signoff run signoff/pelreadout.toml``. The preamp and the trim DAC
were simulated from their extracted layouts (capacitance only), every other block from its
schematic with estimated wire loads. The corners are tt at 1.8 V and 27 C; ss_hot and ff_hot
at 1.62 V and 85 C and ss_cold at 1.62 V and -20 C, all three with high resistors and
capacitors; ff_cold at 1.98 V and -20 C with low ones. The input common mode is 0.35 V at tt,
0.5 V at ss_cold and 0.2 V elsewhere. Rows with samples give the sigma of 30 fixed-seed
mismatch samples at the corners shown, and offset_calibrated_mismatch the worst of five.
Output noise is an estimate from .noise with the controls held, because ngspice has no
periodic noise analysis. ``doc/results.py`` printed the table from that run. The verdict of
the run is SIGNOFF OPEN, so nothing is signed off.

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
     - 179.2
     - 200.5
     - 161.8
     - 201.1
     - 157.8
     - schematic, preamp and trimdac extracted
   * - bandwidth_gain8
     - 0.75 to 1.3
     - MHz
     - 1.013
     - 0.9351
     - 0.9864
     - 0.914
     - 1.012
     - schematic, preamp and trimdac extracted
   * - bandwidth_gain16
     - 0.75 to 1.3
     - MHz
     - 1.012
     - 0.9341
     - 0.9857
     - 0.9128
     - 1.012
     - schematic, preamp and trimdac extracted
   * - bandwidth_gain24
     - 0.75 to 1.3
     - MHz
     - 1.011
     - 0.9319
     - 0.984
     - 0.9107
     - 1.011
     - schematic, preamp and trimdac extracted
   * - bandwidth_gain32
     - 0.75 to 1.3
     - MHz
     - 1.009
     - 0.9288
     - 0.9816
     - 0.9076
     - 1.01
     - schematic, preamp and trimdac extracted
   * - gain_error_gain8
     - -1.5 to 1.5
     - %
     - 0.1277
     - 0.2071
     - -0.1766
     - -0.7739
     - 0.3596
     - schematic, preamp and trimdac extracted
   * - gain_error_gain16
     - -1.5 to 1.5
     - %
     - 0.1091
     - 0.1833
     - -0.1932
     - -0.8008
     - 0.3434
     - schematic, preamp and trimdac extracted
   * - gain_error_gain24
     - -1.5 to 1.5
     - %
     - 0.09047
     - 0.1596
     - -0.2097
     - -0.8276
     - 0.3273
     - schematic, preamp and trimdac extracted
   * - gain_error_gain32
     - -1.5 to 1.5
     - %
     - 0.0719
     - 0.136
     - -0.2262
     - -0.8544
     - 0.3111
     - schematic, preamp and trimdac extracted
   * - offset_calibrated
     - -0.6 to 0.6
     - mV
     - -0.009107
     - -0.01481
     - -0.101
     - -0.08359
     - 0.005103
     - schematic, preamp and trimdac extracted
   * - offset_calibrated_mismatch
     - -0.6 to 0.6
     - mV
     - 0.1756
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
     - 0.3398
     - 0.3049
     - 0.07135
     - -0.7155
     - 0.6828
     - schematic, preamp and trimdac extracted
   * - frame
     - at most 2
     - %
     - 1.687
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - power
     - at most 4.5
     - mW
     - 4.076
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - phase_margin_preamp
     - at least 55
     - deg
     - 67.98
     - 71.76
     - 75.06
     - 72.7
     - 64.99
     - schematic, preamp and trimdac extracted
   * - phase_margin_postamp
     - at least 55
     - deg
     - 78.01
     - 81.03
     - 80.94
     - 83.94
     - 73.49
     - schematic, preamp and trimdac extracted
   * - phase_margin_filter
     - at least 55
     - deg
     - 82.75
     - 89.77
     - 75.8
     - 91.7
     - 75.23
     - schematic, preamp and trimdac extracted
   * - phase_margin_driver
     - at least 55
     - deg
     - 87.81
     - 94.47
     - 75.94
     - 96.05
     - 67.89
     - schematic, preamp and trimdac extracted
   * - noise_preamp
     - at most 170
     - uV
     - 
     - 163.1
     - 
     - 164.2
     - 
     - schematic, preamp and trimdac extracted
   * - noise_chain
     - at most 105
     - uV
     - 
     - 98.55
     - 
     - 98.73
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
     - 4.943
     - 4.735
     - 4.805
     - 5.86
     - 4.745
     - schematic, preamp and trimdac extracted
   * - pretrim_sigma
     - at most 1.125 (sigma of 30)
     - mV
     - 0.8561
     - 0.8959
     - 0.8637
     - 0.9103
     - 0.8117
     - schematic, preamp and trimdac extracted
   * - preamp_offset_sigma
     - at most 1.06 (sigma of 30)
     - mV
     - 0.9533
     - 
     - 
     - 
     - 
     - schematic, preamp and trimdac extracted
   * - preamp_gain_sigma
     - at most 0.5 (sigma of 30)
     - %
     - 0.1425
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

Every transistor row is met at every corner. The planted fault
``tests/faults/ladder_tap.patch`` was caught by the gain-error row at gain 24. The model,
logic and flow rows (calibration yield, code agreement, the controller's bench and reset
test, routing and timing) and the distortion row are not built yet, and each stands in
``signoff/pending`` with its reason. The crossings of the specification's ranges that the
corners leave out (slow transistors with fast passives when cold, and the other end of the
common-mode range at each corner) were run once outside CI, and every row held there (design
notes, section "Crossings").

Noise
-----

At ff_hot, the worst corner, the preamp gives 164 uV of the 201 uV at the output in the run
above, the 700 ohm source 60 uV (make noise-table on the schematic), and every block after the preamp, with the switches, bias and DAC, 99 uV. Inside
the preamp the sinks on the summing nodes and their resistors are the largest terms, then the
dividers, the input pair and R1. The design notes give the whole table at tt, ss_hot and
ff_hot (section "Noise breakdown"), and ``make noise-table CORNER=ff_hot`` prints it.

.. image:: response_tt.png

The channel's response at each gain, from the ac bench at tt with the drawn blocks
extracted and the filter code that the controller found.

.. image:: calibration_tt.png

Power-up, calibration and the steps to both ends of the output range at gain 16, from the
channel bench at tt with the drawn blocks extracted. ``make plots`` remakes both plots.

Layout
------

The preamp and the trim DAC are drawn by two Magic Tcl scripts in ``layout/`` that place the
kit's device generators and wire them, and ``make layout`` writes their GDS under
``build/layout/``. Each passes zero DRC errors in the kit's KLayout deck and in Magic's full
rules, and matches its schematic in LVS, in a signoff configuration of its own
(``signoff/pelreadout_preamp.toml``, ``signoff/pelreadout_trimdac.toml``). The channel's
benches simulate both from Magic's capacitance extraction, and every other block from its
schematic with estimated wire loads.

The preamp's input pair is a two by four common-centroid array with dummies all round, in an
n-well of its own tied to the middle of R1, and the feedback pair a two by two array in its
own well tied to the middle of R2. R1 and R2 are one interdigitated array of 14 units with
dummy units at its ends, and the sink resistors, the dividers and the tails are each
interleaved. The sinks form a two by two common-centroid array.

.. image:: pelreadout_preamp_layout.png

The DAC's 63 units, the two units of its half cell and 40 dummies form one array of seven by
fifteen. The bit-0 unit sits at the centre and every other bit is placed in pairs that are
symmetric about it, bit 5 nearest the centre. The steering switches lie below the array and
the reference device above it.

.. image:: pelreadout_trimdac_layout.png

``doc/layout.py`` draws both pictures from the built GDS.
