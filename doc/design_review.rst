Design review
=============

The plan was reviewed before design work against the specification alone, and a second
review of the plan followed. Each finding below held for the plan as first written. The fix
is part of the design, and the last column names the run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tuner replica made of the filter's own R and C1 (144 ns) reaches vref within one
       1 us clock at every code, so the search ends on the top code and the filter lands
       near 0.6 MHz at the slow corners.
     - blocking
     - The replica is nine filter R units on a copy of the C1 bank (tau near 1.3 us), with
       its decision threshold at 1.11 times nominal so that the search rounds.
     - ac bench bandwidth rows at every corner, with the code that the controller finds
   * - R2
     - Noise of the sinks under the summing nodes refers to the input through
       R1 + 2/gm1, 2.2 kohm in the first plan, and the filter amplifier's noise is not
       filtered. The plan's own estimate of output noise at ss_hot came to 233 to 255 uV.
     - blocking
     - R1 near 500 ohm and gm1 near 4 mS keep R1 + 2/gm1 near 1 kohm. The sinks run at
       large overdrive with long channels.
     - noise bench at every corner
   * - R3
     - pfet_01v8_lvt has a threshold near 0.64 V at ss and -20 C. With k = 3/4 dividers
       the feedback gates at 0.79 V left 0.03 to 0.13 V for the tail at gain-8 full scale.
     - serious
     - k = 1/2 dividers, R2 = 2 R1 and a half-size feedback pair.
     - channel bench full-scale steps at ss_cold
   * - R4
     - With both pairs' wells at vdd the slope factors differ by 3 to 4%, and the gain
       moves by up to 2% at vcm 0.2 V.
     - serious
     - Each pair sits in its own n-well, tied to the midpoint of its degeneration resistor.
     - ac bench gain-error rows at vcm 0.2 V and 0.5 V
   * - R5
     - An nfet_01v8_lvt input pair in the unity-gain filter and driver has a threshold
       near 0.5 V at ss_cold and compresses the bottom of the output range.
     - serious
     - The op-amp takes an nfet_03v3_nvt input pair.
     - channel bench step to the bottom of the range at ss_cold, stability rows
   * - R6
     - With both series switches open the preamp gates float during calibration. With
       both closed the shunt divides the detector signal and nulls part of it.
     - serious
     - Only the inp switch opens during calibration, and the shunt ties the preamp's
       + input to the inn side.
     - channel bench, which holds 5 mV of detector signal through calibration
   * - R7
     - The DAC's input-referred step falls by 16% at ff_cold, which left 3.7 sigma of
       span, and the split tails' mismatch was left out of the pre-trim sigma.
     - serious
     - The span is sized from mismatch runs with the tails included, at least 4 sigma at
       ff_cold.
     - offset_calibrated_mismatch row, model bench
   * - R8
     - Equal signal currents modulate a one-third replica three times harder than the
       input pair, giving 1.5 to 4% peak gain error at gain-8 full scale.
     - serious
     - Half-size replica with its peak signal current at most 40% of its tail.
     - frame bench at gain 8 and full scale, distortion bench
   * - R9
     - Each tuning bit was decided on the edge that started the next reset clock.
     - minor
     - Reset, charge and decide clocks for each tuning bit.
     - channel bench, logic bench
   * - R10
     - done rose at the release edge while the filter was still settling.
     - minor
     - done is asserted two clocks after the release.
     - channel bench prints the output's distance from its settled value at done
   * - R11
     - A 72 ohm vref source against the 24 kohm ladder is 0.3% of gain error.
     - minor
     - Benches give vref a 10 ohm source.
     - ac and channel benches
   * - R12
     - The count of whole-channel transients for a CI run was too low.
     - minor
     - Each whole-channel transient is budgeted 120 s of CPU.
     - CI's CPU report, which prints every bench's CPU and flags each transient over 120 s

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold with the follower output at 1.2 V, a native input pair on a PMOS mirror
       load has its drains near 0.92 V and falls into triode.
     - serious
     - The op-amp's first stage is folded, so the native pair's drains sit near vdd.
     - follower bench at every corner, channel bench step to the top of the range
   * - S2
     - A tuner with no hold switch keeps charging through the decide clock. A latch fired
       in mid-clock then moves the threshold to 1.66 times nominal, while a bench that ran
       its own 1 us search would still report a good bandwidth.
     - serious
     - The replica has a hold switch, the tune latch fires on the edge that ends the
       charge clock, and the ac and noise benches take the filter code from the
       controller's own tuning run on the transistors at the same corner.
     - ac and noise benches
   * - S3
     - With no defined pre-trim offset, the transistor calibration ends near mid-scale
       whatever the DAC step, so a model with half the step still agrees within a code.
     - serious
     - The agreement run carries a known pre-trim offset of 2 to 3 mV at every corner,
       and the model is given the same offset.
     - code_agreement row of the model bench, at the first seed of a fixed list that lies
       between 2 and 3 mV before trim (seed 110, +2.2 to +2.4 mV at every corner in the
       clean-clone CI run of 0911e7d, preamp and DAC extracted), and the DAC weight fault,
       which the model_yield row catches

Review of the revised preamp
----------------------------

The first circuit missed its noise budget, and the revision that followed was reviewed
against the specification, the plan and the landed netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Sinks of res_high_po alone leave the fold cascodes with (gm + gmb) Rs near 1. Their
       flicker then reaches the summing nodes at 3 to 4 times the sink flicker it
       replaces, half the signal current is lost, and the preamp loop's crossover falls
       to 8 or 9 MHz.
     - blocking
     - The sinks stay MOS current sources (500/1.5, four of them) over res_high_po
       degeneration of 0.13 V, saturated at every corner.
     - noise_preamp and noise_chain rows at ss_hot and ff_hot, per-device table
       (make noise-table), phase_margin_preamp and bandwidth rows
   * - V2
     - The offset search keeps or clears each bit, so it truncates, and the residual lies
       between zero and a whole LSB on one side.
     - serious
     - A half-unit DAC cell moves from one side to the other when cal falls, which
       centres the residual on zero.
     - offset_calibrated and offset_calibrated_mismatch rows
   * - V3
     - The summing nodes at 10 uA times a 37 kohm resistor rise to 0.43 V at ff, 85 C,
       1.62 V with high resistors, which leaves the input pair 0.11 V at vcm 0.2 V and
       drops the gain by 6 to 8%.
     - serious
     - The summing nodes hang from a divider of vref at 0.26 V. A replica that follows
       vcm was rejected, because with vcm at 0.5 V it lifts the summing nodes above the
       0.58 V that the fold mirror allows at ss_cold.
     - ff_hot corner (gain error, step gain and noise rows), make crossings
   * - V4
     - The preamp budget of 150 uV cannot close with the levers listed, because R2 and the
       feedback pair carry half the noise power of R1 and the input pair.
     - serious
     - Output noise at most 210 uV at ss_hot and ff_hot on the schematic, with the preamp
       at most 170 uV and the rest of the chain at most 105 uV. Tails at 270 and 135 uA
       a side, R1 at 264 ohm, 2.45 kohm dividers and a degenerated mirror.
     - noise_gain16 at every corner, noise_preamp and noise_chain rows
   * - V5
     - The feedback dividers are the largest offset term. Each 5 kohm res_high_po of
       1.41 by 20.5 um has 0.43% sigma, about 1 mV at the input.
     - serious
     - Dividers of 2.45 kohm drawn 5.73 um wide and 42 um long.
     - preamp_offset_sigma and pretrim_sigma rows (30 samples), dac_half_span row

Review of the redrawn preamp
----------------------------

The preamp's topology changed in the redesign (summing nodes from vref, degenerated mirror,
resistor units in parallel), so it went to one more reviewer who had only the
specification, a description of the preamp and its netlist. The reviewer worked by hand and
with small ngspice decks of its own. Figures in the first column are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - At gain-8 full scale (37.5 mV peak) the preamp alone gives -49.5 dBc of THD at tt
       and -46.1 dBc at ss, low resistors, -20 C, and its large-signal gain is 2% high.
       2/gm is 70% of the input pair's degeneration, and the half-size feedback pair
       swings twice as far on its bias.
     - serious
     - Confirmed, and not fixed. A full-size feedback pair with a 1/4 divider gave -73 to
       -80 dBc in the reviewer's runs but 222 uV of output noise, over the budget. Four
       changes to the feedback path were tried later (design notes, "Third harmonic at
       gain 8"). The full-size pair gives -72.7 dBc or better on the schematic but misses the
       noise budget and the power row, and the changes that keep the power miss the THD row.
       The frame row holds the large-signal error at tt. The distortion bench gives -48 to
       -53 dBc at the five corners (model, clean-clone CI run of 0911e7d, preamp and DAC
       extracted), nearly all third harmonic from the preamp, and the
       stretch row of -66 dBc stays unmet and listed.
     - frame row (tt), step_gain row, distortion bench (model at every corner) and
       make thd-check (transistor transient at tt)
   * - P2
     - Small-signal gain spreads from -1.19% at ff, high resistors, 85 C, vcm 0.2 V to
       +0.55% at ss, low resistors, -20 C, because the input pair has 0.29 V of drain
       headroom against the feedback pair's 0.53 V.
     - serious
     - The summing nodes were lowered to 0.26 V and the sink drop to 0.13 V. The ac bench
       then gives -0.80% at ff_hot (CI run of 3026391, preamp and DAC extracted).
     - gain_error rows at every corner, make crossings
   * - P3
     - With hot, high resistors the sink drop rises to 0.18 V and the sinks sit 11 mV
       inside triode at ff, which takes about 25% of the signal current.
     - minor
     - Sinks widened to 500/1.5 and their drop cut to 0.13 V. At ff_hot the sinks now
       sit at their saturation edge (0.101 V against 0.102 V, an operating point on the
       schematic made while designing).
     - gain_error and phase_margin_preamp rows at ff_hot
   * - P4
     - The full DAC swing, 2.2 to 3.4 mV, covers only 2.2 to 3.6 sigma of a 0.96 mV
       pre-trim sigma.
     - serious
     - Not confirmed. The reviewer counted each unit once, but from code 0 to 63 every
       unit moves from one summing node to the other, twice the differential current.
       The DAC bench on the transistors gives a half-span of at least 4.7 mV, and the
       reference device was narrowed to keep it above 4.5 mV after P2 and P3.
     - dac_half_span and pretrim_sigma rows at every corner
   * - P5
     - The preamp's share of output noise is 169 uV at ff, high resistors, 85 C against
       170 uV, with no margin for extraction.
     - minor
     - The 700 ohm source is booked in neither share. The noise_preamp row gives 164 uV at
       ff_hot (CI run of 3026391, preamp extracted), and the extraction moved the output
       noise by 0.1 uV against the schematic in a run made while designing.
     - noise_preamp row on the extracted preamp
   * - P6
     - The tails give 126.8 uA, not 135, because their 27 um fingers do not match the
       reference's 6 um fingers.
     - minor
     - Tails drawn with 6 um fingers (27 fingers), and the sink reference rescaled so
       that the fold keeps 45 uA.
     - preamp layout (LVS), phase_margin_preamp row

Review of the built channel
---------------------------

The built channel was reviewed from a clean clone and at corners outside the locked set.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At process fs, 85 C, high passives and vcm 0.2 V the gain error was -2.03% at
       1.62 V and -2.12% at 1.98 V at every gain, and the step gain -1.98% at 1.98 V. The
       lvt threshold there is 0.205 V, so the input pair had 0.264 V of drain-source
       voltage against 0.150 V of saturation voltage, and its gm fell 1.9% below the
       replica's.
     - serious
     - Each pair's well is held above the midpoint of its own degeneration resistor by a
       current through a resistor, which raises the threshold. The tails are twice as wide
       and the dividers centre the channel's gain (design notes, "Gain at the mixed process
       corners").
     - ac, channel and offset_preamp benches at sf and fs, 85 C and -20 C, both supply ends
       and both common-mode ends (make crossings), and the rows of the configuration
       pelreadout_mixed at fs, 85 C and vcm 0.2 V
   * - H2
     - A clean-clone CI run took 229 minutes of CPU, about two hours on a two-core
       machine. The extracted preamp's 769 finger devices, DC points that fell back to gmin
       stepping and a DAC fault that reran the calibration transient carried most of it.
     - serious
     - The preamp is drawn with wide fingers, the drawn blocks are simulated with their
       parallel fingers merged, DC decks skip the direct Newton attempt that never converges
       from a cold start, and the DAC fault is aimed at a bench without the calibration
       transient. The clean-clone run of 1c54d49 still took 186.7 minutes of CPU, and with
       the chopped mode the run of 22838f8 took 465.9. KLU, a tuning deck of the tuner alone,
       20 ns steps in the plain transients, a two-pass latch threshold and the CH2 fault on a
       DC row brought the run of 4263059 to 200.1 minutes, and the target stays open in the
       pending list.
     - CPU of the whole run printed at the end of .ci/run and recorded in the README, and
       the CPU report of every bench
   * - H3
     - The agreement run's mismatch seed was picked by a scan made by hand, so a change to
       a cell or a layout could silently move its pre-trim offset under 1 mV.
     - minor
     - The model bench takes the first seed of a fixed list whose simulated pre-trim level
       lies between 2 and 3 mV and prints the seed and its level.
     - model bench's agreement_seed and pretrim_mv figures at every corner, and a
       test of the choice (tests/test_model_bench.py)
   * - H4
     - The preamp was drawn as a 678 by 120 um strip of 81,145 um2 with 769 extracted
       devices.
     - minor
     - Redrawn compact with wide fingers.
     - the preamp configuration's area goal (at most 40,000 um2), DRC and LVS
   * - H5
     - The chopping clock's code is held after calibration, so a change across the
       temperature range can take it below 11 MHz.
     - minor
     - The README and the datasheet state it.
     - no row or test

Review of the preamp's well bias
--------------------------------

The preamp's change for H1 changed its topology, so the new netlist was given, with the
specification and the preamp's part of the plan, to a reviewer who had no part in it. The
reviewer worked by hand and with ngspice decks of the preamp alone over 405 points of
process, passives, temperature, supply and common mode, on the netlist whose wells sat 0.3 V
above their midpoints. The findings were checked on the project's benches and the netlist
corrected. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At sf, high passives, -20 C and 1.62 V the wells' current sources left saturation
       (0.064 and 0.078 V against 0.133 V), so the two wells sat at different heights and
       the preamp's gain moved from +1.41% at vcm 0.2 V to -0.78% at vcm 0.5 V.
     - blocking
     - The wells sit 0.22 V above their midpoints, through 44 kohm, and the upper divider
       resistors are 0.7% long to centre the gain. The ac bench gave -0.94 to +0.93% over
       the extreme corners on the schematic while designing.
     - the configuration pelreadout_mixed (sf, -20 C, high passives, 1.62 V, vcm 0.2 V)
       and the crossings sf_cold_high_rc_vcm02 and sf_cold_high_rc_vcm05 (make crossings)
   * - W2
     - Equal well currents enter pairs of 2 to 1 size, so they raise the feedback pair's
       current by twice the input pair's share and lower the gain by 0.40%.
     - minor
     - Kept, since the two currents come from one drawn cell. The shift is systematic and
       the dividers centre it. With currents scaled to each pair the gain's spread over
       the crossings was no smaller (2.08% against 2.02% for the preamp alone).
     - gain error rows at every corner
   * - W3
     - A 0.19% longer upper divider resistor moves the gain by half that, +0.09%.
     - minor
     - The comment states the length. The divider is now 0.7% long, sized by the ac bench.
     - gain error rows
   * - W4
     - The tails carry their old current at the reference's density, so widening them
       did not lower their saturation voltage.
     - not confirmed
     - The reference was widened with the tails, so each tail carries 135 uA at half the
       density. The reviewer's sweep gave tail saturation voltages of 0.133 to 0.163 V,
       against 0.18 V before. The plan's 190 and 95 uA predate the noise redesign.
     - phase_margin_preamp and gain error rows
   * - W5
     - The well nodes are no longer held by the low-impedance midpoints. With an estimated
       0.4 pF to the substrate the substrate-to-output gain at 1 MHz rises from 5.2e-5 to
       1.8e-3, so 10 mV of substrate noise gives 18 uV at the preamp's output.
     - minor
     - Left open. A 5 pF bypass from each well to its midpoint halves it. The channel's
       benches carry no substrate noise, and the datasheet lists the figure as a
       limitation.
     - none
   * - W6
     - When vdd falls in 20 ns the wells stay up to 0.55 V above it and the current
       sources' drain junctions conduct.
     - minor
     - None. The charge is at most about 1 pC and only discharges the wells.
     - none
   * - W7
     - The third harmonic at gain-8 full scale is -49.9 dBc at tt, set by the half-size
       feedback pair.
     - minor
     - Known. The THD row is out of reach (design notes, "Third harmonic at gain 8").
     - distortion bench, thd_gain8 row
   * - W8
     - The summing-node sinks sit 5 mV inside triode at sf and ff, high passives, 85 C,
       1.62 V and vcm 0.5 V (7 mV before the change).
     - minor
     - None. P3 of the previous review holds: the rows at those corners are met.
     - noise, gain error and phase margin rows, make crossings

Review of the chopped-mode plan
-------------------------------

The plan for the chopped mode was reviewed before any of it was built, with small ngspice decks
of the preamp alone at 6, 10 and 16 MHz. Two findings were blocking, and the plan was changed
for both before the circuit was designed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - CH1 and CH2 turn the pairs' gate capacitance into switched capacitors, about 2 pF per
       input gate through the 700 ohm source and about 1 pF per feedback gate through the
       dividers' 1.23 kohm taps. The feedback side's larger time constant raised the
       chopped gain of the preamp from 4.004 straight to 4.082 at 10 MHz and 4.143 at
       16 MHz, and to 4.340 with a 10 ohm source.
     - blocking
     - The input and feedback gates' time constants are matched inside the chopper sets,
       the controller tunes the chopping clock into 11 to 13 MHz at power-up, and the mode
       is specified for the 700 ohm source.
     - chop_gain_shift rows (the preamp chopped at 11 and 13 MHz against itself straight,
       still missed and listed in signoff/pending); chop_step_gain and chop_gain_error rows
       at both ends of the tuned band, every corner
   * - C2
     - During calibration the shunt put both of CH1's inputs on the low-impedance inn side,
       while in operation inp sees 700 ohm. CH1's charge injection then gave -0.55 mV in the
       search and +0.11 mV in operation at 16 MHz, a shift of 0.65 mV at release.
     - blocking
     - The shunt carries a res_high_po near 700 ohm in series, so that CH1 sees the same
       source imbalance in the search as in operation, and the clock is tuned into its band.
     - chop_offset_calibrated row of the chopped calibration check (make chop-check)
   * - C3
     - A residual of 0.1 mV already gave 63 to 75 uV rms of ripple at 6 MHz against 50 uV,
       and the residual also held the second DAC's quantisation and the second search's
       decision error, since the latch samples the untrimmed preamp offset's ripple at a
       random phase.
     - serious
     - The tuned 11 to 13 MHz band, a half-unit cell in the second DAC, and a switched
       low-pass of about 400 kHz at both offset-latch inputs during the second search.
     - chop_ripple_low and chop_ripple_high rows at every corner; chop_ripple_calibrated
       over five mismatch samples (make chop-check)
   * - C4
     - A pfet input pair for the postamp has no headroom at its 0.75 to 1.05 V inputs, and a
       native pair sixteen times as wide leaves 15 to 25 degrees of phase margin at gain 2.
     - serious
     - The postamp's own cell is chosen between a long-channel nfet_01v8_lvt pair and a
       chopped input pair by the stability deck at gain 2 at every corner.
     - not built yet; listed in signoff/pending with the chopped mode's noise
   * - C5
     - A chopped transient takes 3.3 to 7.3 times the timepoints of a plain one, so a whole
       chopped calibration of about 100 us takes 1000 to 3000 s of CPU.
     - serious
     - CI runs short chopped transients from preset codes and the controller's chopped
       sequence in the logic bench; the whole chopped calibration is a make target outside
       CI whose results are kept in the design notes.
     - CPU report; make chop-check
