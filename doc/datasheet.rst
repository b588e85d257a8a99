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
of two res_high_po degeneration resistors. Its input pair is pfet_01v8_lvt, 400 um2 a
device, and its feedback pair is a half-size replica that senses half the output and half
of vref through matched dividers. Each pair sits in an n-well of its own, tied to the middle
of its own degeneration resistor. The summing nodes fold into a cascode and a Miller output
stage.

The postamp, the filter amplifier and the driver are one two-stage Miller op-amp with a
folded first stage and an nfet_03v3_nvt input pair, so that a follower works from 0.6 to
1.2 V (the follower row of the performance table below). The postamp takes its gain of 2,
4, 6 or 8 from transmission-gate taps on a string of 24 equal res_high_po units returned to
vref. The filter is a unity-gain Sallen-Key section with R1 = R2 = 36 kohm and C2/C1 =
0.75, and both capacitors carry a 2-bit trim of 0.80, 0.97, 1.13 and 1.30 times nominal.

Calibration
-----------

Calibration starts at the release of rst_n. The inp switch opens and a shunt ties the
preamp's + input to the inn side, so both preamp gates sit at the detector reference
whatever signal the detector holds. The filter code is found first by a two-bit search on
an RC replica, nine filter resistor units charging a copy of the C1 bank from vref for one
clock and compared with vref/2 by a StrongARM latch. The offset is then nulled at gain 32
by a six-bit successive-approximation search on a binary current DAC into the preamp's
summing nodes, decided by a second latch that compares the filter output with vref.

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

All figures below are from the schematic (no block is drawn or extracted yet), from one
run of `signoff run signoff/pelreadout.toml` that `.ci/run` made in a clean clone on
2026-12-24. The corners are those of the specification: tt at 1.8 V and 27 C; ss_hot at
1.62 V and 85 C and ss_cold at 1.62 V and -20 C, both with high resistors and capacitors;
ff_cold at 1.98 V and -20 C with low ones. Gains 16 and 24 lie between the gain 8 and gain
32 figures shown. The signoff verdict of that run is SIGNOFF OPEN, so nothing is signed off.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Status
   * - Output noise, gain 16, 1 kHz to 10 MHz (.noise with the controls held: an estimate)
     - at most 230
     - uV
     - 235
     - 259
     - 214
     - 210
     - missed
   * - -3 dB bandwidth, gain 8
     - 0.75 to 1.3
     - MHz
     - 0.994
     - 0.912
     - 0.963
     - 1.001
     - met
   * - -3 dB bandwidth, gain 32
     - 0.75 to 1.3
     - MHz
     - 0.989
     - 0.907
     - 0.959
     - 0.999
     - met
   * - Gain error, gain 8
     - -1.5 to 1.5
     - %
     - +0.01
     - -0.46
     - -0.17
     - +0.09
     - met
   * - Gain error, gain 32
     - -1.5 to 1.5
     - %
     - -0.03
     - -0.51
     - -0.21
     - +0.06
     - met
   * - Offset after calibration, gain 16
     - -0.6 to 0.6
     - mV
     - 0.039
     - 0.080
     - 0.054
     - 0.090
     - met
   * - Done after reset release
     - at most 40
     - clocks
     - 32
     - 32
     - 32
     - 32
     - met
   * - Settled step gain error, gain 16
     - -2 to 2
     - %
     - +0.14
     - -0.43
     - -0.01
     - +0.32
     - met
   * - Power after calibration
     - at most 4.5
     - mW
     - 3.42
     - tt only
     - tt only
     - tt only
     - met
   * - Worst settled error over a frame, all gains
     - at most 2
     - %
     - 1.18
     - tt only
     - tt only
     - tt only
     - met
   * - Phase margin, preamp loop
     - at least 55
     - deg
     - 71
     - 74
     - 79
     - 67
     - met
   * - Phase margin, postamp at gain 2
     - at least 55
     - deg
     - 70
     - 73
     - 71
     - 65
     - met
   * - Phase margin, filter amplifier
     - at least 55
     - deg
     - 82
     - 89
     - 74
     - 74
     - met
   * - Phase margin, driver at the ADC load
     - at least 55
     - deg
     - 88
     - 94
     - 76
     - 68
     - met
   * - Op-amp follower error, 0.6 to 1.2 V (project row)
     - at most 5
     - mV
     - 0.46
     - 0.82
     - 0.45
     - 0.32
     - met

Five fixed-seed tt mismatch samples of the same channel transient ended within 0.445 mV
of zero offset (limit 0.6 mV). The planted fault `tests/faults/ladder_tap.patch` was caught
by the gain error row at gain 24 (-20.4 %). Output noise at gain 16 is over its limit at tt
and ss_hot, and the model, logic and flow rows (calibration yield, code agreement, the
controller's bench and reset test, routing and timing) are not built yet; each stands in
`signoff/pending` with its reason, and `.ci/run` prints that list.

.. image:: response_tt.png

The channel's response at each gain, from the ac bench at tt on the schematic with the
filter code that the controller found.

.. image:: calibration_tt.png

Power-up, calibration and the steps to both ends of the output range at gain 16, from the
channel bench at tt on the schematic. `make plots` remakes both plots.
