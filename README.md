# pelreadout

pelreadout is a self-calibrating readout channel for one column of an imaging sensor, on
SKY130. It drives a 12-bit column ADC through a programmable-gain chain band-limited by a
1 MHz second-order Bessel filter. At power-up it tunes its filter against the clock, shorts
its inputs, nulls its own offset by a successive-approximation search on a trim DAC, and
asserts done. A second mode, selected by the chop input before reset is released, chops the
preamp at 11 to 13 MHz, trimmed at calibration, from a ring oscillator to lower its 1/f
corner, and calibrates with two DACs in two searches.

```
              cal                                        ftrim[1:0]
inp --700R--[in switch]--+--[preamp x4]--[postamp x2..8]--[filter 1 MHz]--+--[driver x1]--> out (ADC, 2 pF)
inn ---------[in switch]-+     ^  (CFIA)     ^ gsel[3:0]                   |
                               |             |                  [offset latch vs vref]
                      [trim DAC, 6 b]        |                             |
                               ^             |      [rc tuner]--[tune latch]
                               |             |                             |
                             trim[5:0] ----[controller pelreadout_cal]<----+---- clk, rst_n, gain[1:0] -> done
```

The preamp is a current-feedback instrumentation amplifier with a gain of 4, the postamp a
non-inverting op-amp with ladder taps for gains of 2, 4, 6 and 8, and the filter a unity-gain
Sallen-Key section. Every analog block is a hand-written SPICE subcircuit of SKY130 devices
in `cells/`, and the controller is SystemVerilog in `rtl/`, run inside ngspice through
d_cosim and Verilator. The preamp and the trim DAC are drawn by Magic Tcl scripts in
`layout/`, and the channel is simulated with their extracted netlists, in which parallel
fingers are merged into one device.

## Results

The figures below come from one run of `.ci/run` in a clean clone of commit 92bf705 on
2026-12-26, with CI=true and an empty HOME, which ran `signoff run` on every configuration in
`signoff/`. The last column says where each figure comes from. The preamp and the trim DAC
were simulated from their extracted layouts (capacitance only, parallel fingers merged) and
every other block from its schematic. The model rows come from the calibration and
distortion models fitted to block runs on those netlists, the logic rows from simulations of
the RTL, and the flow rows from the routed controller. The corners are those of the
specification: tt at 1.8 V and 27 C; ss_hot and ff_hot at 1.62 V and 85 C and ss_cold at
1.62 V and -20 C, all three with high resistors and capacitors; ff_cold at 1.98 V and -20 C
with low ones. The input common mode is 0.35 V at tt, 0.5 V at ss_cold and 0.2 V elsewhere,
and the THD row is taken at 1.62 V. Rows with samples give the sigma of 30 fixed-seed
mismatch samples, and offset_calibrated_mismatch the worst of 5. Output noise is an estimate
from .noise with the controls held. The chopped mode's rows (chop_) come from its own
benches and from short chopped transients at preset codes (datasheet, section "Chopped
mode"). The table was printed by `doc/results.py` from that run. The commits after 92bf705
change only the documents and the texts of `signoff/pending`. A later run of `.ci/run` in a
clean clone of 4263059, on 2026-12-26 with the same settings, ended with exit status 0 and the
same four verdicts, and the table printed from its report is the same.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | From |
|---|---|---|---|---|---|---|---|---|
| noise_gain16 | at most 230 | uV | 176.2 | 197.8 | 160.4 | 197.4 | 154.4 | schematic, preamp and trimdac extracted |
| bandwidth_gain8 | 0.75 to 1.3 | MHz | 0.9964 | 0.933 | 0.9826 | 0.9119 | 0.9868 | schematic, preamp and trimdac extracted |
| bandwidth_gain16 | 0.75 to 1.3 | MHz | 0.9958 | 0.9319 | 0.9818 | 0.9108 | 0.9866 | schematic, preamp and trimdac extracted |
| bandwidth_gain24 | 0.75 to 1.3 | MHz | 0.9944 | 0.9298 | 0.9802 | 0.9087 | 0.986 | schematic, preamp and trimdac extracted |
| bandwidth_gain32 | 0.75 to 1.3 | MHz | 0.9923 | 0.9267 | 0.9778 | 0.9056 | 0.9849 | schematic, preamp and trimdac extracted |
| gain_error_gain8 | -1.5 to 1.5 | % | 0.02946 | 0.2133 | -0.4232 | -0.3024 | 0.2851 | schematic, preamp and trimdac extracted |
| gain_error_gain16 | -1.5 to 1.5 | % | 0.01092 | 0.1896 | -0.4396 | -0.3293 | 0.2689 | schematic, preamp and trimdac extracted |
| gain_error_gain24 | -1.5 to 1.5 | % | -0.007579 | 0.1661 | -0.456 | -0.3561 | 0.2528 | schematic, preamp and trimdac extracted |
| gain_error_gain32 | -1.5 to 1.5 | % | -0.02604 | 0.1425 | -0.4723 | -0.3828 | 0.2368 | schematic, preamp and trimdac extracted |
| offset_calibrated | -0.6 to 0.6 | mV | -0.04956 | -0.06142 | 0.004119 | -0.1426 | -0.02523 | schematic, preamp and trimdac extracted |
| offset_calibrated_mismatch | -0.6 to 0.6 | mV | 0.1242 |  |  |  |  | schematic, preamp and trimdac extracted |
| done_clocks | at most 40 | clocks | 32 | 32 | 32 | 32 | 32 | schematic, preamp and trimdac extracted |
| step_gain | -2 to 2 | % | 0.2802 | 0.3908 | -0.151 | -0.163 | 0.6241 | schematic, preamp and trimdac extracted |
| frame | at most 2 | % | 1.634 |  |  |  |  | schematic, preamp and trimdac extracted |
| power | at most 4.5 | mW | 4.08 |  |  |  |  | schematic, preamp and trimdac extracted |
| calibration_yield | at least 95 | % | 100 | 100 | 100 | 99.9 | 100 | model, fitted to block runs on the schematic, preamp and trimdac extracted |
| code_agreement | -1 to 1 | codes | 0 | 0 | 0 | 0 | 0 | model against a transistor calibration on the schematic, preamp and trimdac extracted |
| thd_gain8 | at most -66 | dBc | -50.21 | -52.66 | -49.67 | -53.33 | -47.77 | model, fitted to DC sweeps on the schematic, preamp and trimdac extracted |
| phase_margin_preamp | at least 55 | deg | 63.2 | 66.85 | 69.94 | 68.27 | 60.29 | schematic, preamp and trimdac extracted |
| phase_margin_postamp | at least 55 | deg | 78.04 | 81.04 | 80.94 | 83.94 | 73.54 | schematic, preamp and trimdac extracted |
| phase_margin_filter | at least 55 | deg | 81.12 | 88.41 | 75.27 | 90.15 | 73.55 | schematic, preamp and trimdac extracted |
| phase_margin_driver | at least 55 | deg | 87.77 | 94.45 | 75.96 | 96.05 | 67.84 | schematic, preamp and trimdac extracted |
| logic_bench | at most 0 | failures | 0 |  |  |  |  | RTL in Verilator and Icarus |
| logic_reset | at most 0 | outputs | 0 |  |  |  |  | RTL in Verilator and Icarus |
| route_violations | at most 0 | violations | 0 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| setup_slack_slow | at least 0 | ns | 28.06 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| hold_slack_slow | at least 0 | ns | 0.3253 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| setup_slack_fast | at least 0 | ns | 31.77 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| hold_slack_fast | at least 0 | ns | 0.2044 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| timing_derate | at least 5 | % | 5 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| chop_step_gain_low | -2 to 2 | % | 0.03189 | 0.9775 | -1.074 | 0.8609 | 0.005007 | schematic, preamp and trimdac extracted |
| chop_step_gain_high | -2 to 2 | % | -0.04998 | 1.235 | -1.251 | 1.11 | -0.0711 | schematic, preamp and trimdac extracted |
| chop_gain_error_low | -1.5 to 1.5 | % | 0.04218 | 0.9955 | -1.064 | 0.8912 | 0.01168 | schematic, preamp and trimdac extracted |
| chop_gain_error_high | -1.5 to 1.5 | % | -0.03974 | 1.253 | -1.241 | 1.14 | -0.06438 | schematic, preamp and trimdac extracted |
| chop_ripple_low | at most 50 | uV | 44.88 | 36.33 | 42.23 | 35.72 | 52.34 | schematic, preamp and trimdac extracted |
| chop_ripple_high | at most 50 | uV | 39.26 | 33.06 | 36.73 | 36.18 | 49.47 | schematic, preamp and trimdac extracted |
| chop_power_low | at most 4.5 | mW | 4.204 |  |  |  |  | schematic, preamp and trimdac extracted |
| chop_power_high | at most 4.5 | mW | 4.222 |  |  |  |  | schematic, preamp and trimdac extracted |
| noise_preamp | at most 170 | uV |  | 159.9 |  | 159.7 |  | schematic, preamp and trimdac extracted |
| noise_chain | at most 105 | uV |  | 98.32 |  | 98.43 |  | schematic, preamp and trimdac extracted |
| follower_range | at most 5 | mV | 0.4571 | 0.8247 | 0.4498 | 1.239 | 0.3158 | schematic, preamp and trimdac extracted |
| dac_half_span | at least 4.5 | mV | 5.055 | 4.86 | 4.858 | 6.001 | 4.851 | schematic, preamp and trimdac extracted |
| pretrim_sigma | at most 1.125 (sigma of 30) | mV | 0.7091 | 0.7271 | 0.7121 | 0.7164 | 0.693 | schematic, preamp and trimdac extracted |
| preamp_offset_sigma | at most 1.06 (sigma of 30) | mV | 0.8859 |  |  |  |  | schematic, preamp and trimdac extracted |
| preamp_gain_sigma | at most 0.5 (sigma of 30) | % | 0.211 |  |  |  |  | schematic, preamp and trimdac extracted |
| driver_offset_sigma | at most 2 (sigma of 30) | mV | 1.527 |  |  |  |  | schematic, preamp and trimdac extracted |
| latch_offset_sigma | at most 4 (sigma of 30) | mV | 2.524 |  |  |  |  | schematic, preamp and trimdac extracted |
| model_yield | at least 95 | % | 100 | 100 | 100 | 99.9 | 100 | model, fitted to block runs on the schematic, preamp and trimdac extracted |
| chop_lowest_code | at most 11 | MHz | 8.393 | 8.914 | 8.476 | 9.305 | 7.543 | schematic, preamp and trimdac extracted |
| chop_highest_code | at least 13 | MHz | 14.91 | 15.08 | 14.2 | 16.73 | 14.06 | schematic, preamp and trimdac extracted |
| chop_trim_step | 0 to 0.7 | MHz | 0.4656 | 0.434 | 0.4442 | 0.5443 | 0.4712 | schematic, preamp and trimdac extracted |
| chop_non_overlap | at least 0.5 | ns | 1.499 | 2.539 | 2.396 | 1.655 | 0.8225 | schematic, preamp and trimdac extracted |
| chop_duty_cycle | 45 to 55 | % | 50.57 | 51.05 | 50.93 | 50.49 | 51.03 | schematic, preamp and trimdac extracted |
| chop_phases_held | at least 0.9 | vdd | 1 | 1 | 1 | 1 | 1 | schematic, preamp and trimdac extracted |
| chop_idle_current | at most 0.1 | uA | 0.0001872 | 0.0002886 | 0.000147 | 0.001417 | 0.0002387 | schematic, preamp and trimdac extracted |
| dac_b_half_span | at least 4.14 | uA | 5.355 | 4.586 | 5.329 | 5.548 | 5.806 | schematic, preamp and trimdac extracted |
| dac_b_msb_step | 0.5 to 1.5 | LSB | 1.128 |  |  |  |  | schematic, preamp and trimdac extracted |
| latch_lowpass_settling | at most 2 | us | 1.418 | 1.838 | 1.753 | 1.895 | 1.066 | schematic, preamp and trimdac extracted |
| latch_lowpass_corner | at most 733 | kHz | 517.5 | 399.1 | 420.7 | 386.9 | 688.1 | schematic, preamp and trimdac extracted |
| latch_lowpass_kickback | at least 10 |  | 605 | 548.6 | 581.1 | 705.4 | 535.6 | schematic, preamp and trimdac extracted |
| chop_gain_shift_11mhz | at most 0.3 | % | 0.221 | 1.533 | 0.1156 | 1.517 | 0.122 | schematic, preamp and trimdac extracted |
| chop_gain_shift_13mhz | at most 0.3 | % | 0.2373 | 2.018 | 0.158 | 1.984 | 0.159 | schematic, preamp and trimdac extracted |
| chop_clock | 11 to 13 | MHz | 11.58 | 11.51 | 11.64 | 11.92 | 11.52 | schematic, preamp and trimdac extracted |

The run ended with exit status 0. `signoff/pelreadout.toml` ended in SIGNOFF OPEN, which is
not a sign-off: the lock passed, 59 of 62 rows held at every corner, and the three rows that
failed are all listed in `signoff/pending` with their figures. They are the preamp's own
chopped gain shift at 11 and 13 MHz (0.12 to 1.53% and 0.16 to 2.02% against 0.3%, missed at
ss_hot and ff_hot) and the chopped mode's ripple at the low end of the band at ff_cold
(52.3 uV rms against 50). Every plain-mode row held, code_agreement among them (0 codes at
every corner). The four planted faults were caught: the ladder tap by gain_error_gain24
(-19.8 to -20.4%), the DAC weight by the model_yield row (73 to 79%), the search polarity by
the logic bench (1069 failures) and CH2 on the wrong phases, which turns the preamp's
feedback around in the plain mode too, by dac_half_span (0.0002 to 0.0021 mV against at
least 4.5).
`signoff/pelreadout_mixed.toml` and the drawn blocks' own configurations
`signoff/pelreadout_preamp.toml` and `signoff/pelreadout_trimdac.toml` ended in SIGNOFF PASS,
with zero DRC errors, an LVS match, their rows on the extraction, the preamp's area goal
(39,751 um2 against 40,000) and the DAC's missing-unit layout fault caught by LVS. The
stretch row thd_gain8 is printed and gates nothing. It is out of reach, set by the preamp's
third harmonic, and `signoff/pending` lists it with its best figure. The 168 tests passed.

The clean-clone run of 4263059 took 200.1 minutes of CPU (bash's `times` at the end of
`.ci/run`) and about 39 minutes on 8 cores, against the 60 minutes of CPU that CI aims at, so
that it ends within 30 minutes on two cores. The CPU report summed 169 minutes of ngspice
analysis. The chopped step benches took 83 minutes in ten runs, the chopping clock's tuning
with the controller 16, the channel bench 16 (each whole-channel transient 89 to 104 s
against its 120 s budget), the model bench 13 (its calibration transient 60 to 69 s), the
distortion bench 8, the model_yield bench 6 and again 6 under the DAC fault, and the frame's
single transient 3 (182 s, over its budget). The run of 92bf705 took 238.4 minutes and also
about 39 minutes, and the run of 22838f8 took 465.9 minutes and 98 minutes, before the
changes of the design notes' entry "Sign-off time past the CI limit". `signoff/pending`
lists the target with these figures.

At its end `.ci/run` prints its own CPU and that of its children, and
`benches/cpu_report.py` prints the analysis CPU of every bench and corner of the signoff run,
summed from the ngspice logs, with each whole-channel transient over 120 s flagged. ngspice
starts its count again at a reset, so a deck that resets prints its count before each reset
and the report adds them up. Neither gates CI, but a log without its CPU line fails the
report.

## Use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | Does |
|---|---|
| `make channel` | builds the controller and runs the whole-channel calibration transient at the typical corner, printing its figures |
| `make test` | builds the controller and passes the project's tests |

Other targets: `make layout` draws the blocks that have layouts under `build/layout/`,
`make merged` writes their extractions with parallel fingers merged under `build/merged/`,
which every configuration simulates (`-D merged=` on `signoff` simulates Magic's own),
`make noise-table CORNER=ss_hot` prints the output noise of each block and of the largest
devices at one corner, `make crossings` runs the short benches at the 26 crossings of the
specification's ranges that the locked corners leave out (`JOBS=4` for four workers), the mixed
processes sf and fs among them, `make thd-check` checks the
distortion model against a 1 ms transistor transient with a 100 kHz sine at tt and 1.62 V,
`make chop-check` runs the whole chopped calibration at tt, nominal and with five mismatch
samples (each transient takes over an hour of CPU; all three outside CI), and `make flow` takes the controller through the stock OpenROAD flow into
`build/flow/` and prints its route violations, slacks and derate.

Sign-off uses `signoff`, the machine's sign-off command, which the project needs and does
not contain: `signoff run signoff/pelreadout.toml`, and likewise each other configuration in
`signoff/` (the files `*.limits.toml` and `*.shared.toml` are included by them, not run).
Only a last line of SIGNOFF PASS is signed off. Items not yet met stand in `signoff/pending`, and `.ci/run` prints them.

The project also needs ngspice with d_cosim and `ngspice vlnggen`, Verilator, Icarus Verilog, Magic, GNU make,
OpenROAD Flow Scripts under `$FLOW_HOME` (with Yosys's built-in slang reader),
Python 3 with NumPy and pytest (and matplotlib for `make plots`), and the SKY130 PDK under `$PDK_ROOT`.

## Files

| Folder | Holds |
|---|---|
| `cells/` | one block a file, and `pelreadout_core.spice`, which the benches include |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks, the command benches' scripts and the controller's logic benches |
| `model/` | the calibration model and the distortion model, in Python |
| `layout/` | Magic Tcl scripts that draw the blocks with layouts, and the script that merges the parallel fingers of their extractions |
| `flow/` | the controller's OpenROAD configuration, its constraints and the script that runs and judges the flow |
| `crossings/` | the configuration of the crossing runs |
| `signoff/` | the configurations, the copy of the specification's limits, and the open items |
| `tests/` | tests of the models and the measurement code, with `cases/` and `faults/` |
| `doc/` | the datasheet, the design review, the design notes, plots and their scripts |
