# pelreadout

pelreadout is a self-calibrating readout channel for one column of an imaging sensor, on
SKY130. It drives a 12-bit column ADC through a programmable-gain chain band-limited by a
1 MHz second-order Bessel filter. At power-up it tunes its filter against the clock, shorts
its inputs, nulls its own offset by a successive-approximation search on a trim DAC, and
asserts done.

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

The figures below come from one run of `.ci/run` in a clean clone of commit 0911e7d on
2026-12-25, which ran `signoff run` on every configuration in `signoff/`. The last column
says where each figure comes from. The preamp and the trim DAC were simulated from their
extracted layouts (capacitance only) and every other block from its schematic. The model
rows come from the calibration and distortion models fitted to block runs on those
netlists, the logic rows from simulations of the RTL, and the flow rows from the routed
controller. The corners are those of the specification: tt at 1.8 V and 27 C; ss_hot and
ff_hot at 1.62 V and 85 C and ss_cold at 1.62 V and -20 C, all three with high resistors and
capacitors; ff_cold at 1.98 V and -20 C with low ones. The input common mode is 0.35 V at tt,
0.5 V at ss_cold and 0.2 V elsewhere, and the THD row is taken at 1.62 V. Rows with samples
give the sigma of 30 fixed-seed mismatch samples, and offset_calibrated_mismatch the worst
of 5. Output noise is an estimate from .noise with the controls held. The table was printed
by `doc/results.py` from that run. A later clean-clone run, of commit b99c7c4, whose cells,
benches and RTL are those of 0911e7d, printed the same table and ended in SIGNOFF PASS
on all three configurations.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | From |
|---|---|---|---|---|---|---|---|---|
| noise_gain16 | at most 230 | uV | 178.1 | 200.2 | 161.5 | 200.9 | 156.4 | schematic, preamp and trimdac extracted |
| bandwidth_gain8 | 0.75 to 1.3 | MHz | 0.9953 | 0.9312 | 0.9822 | 0.9103 | 0.9861 | schematic, preamp and trimdac extracted |
| bandwidth_gain16 | 0.75 to 1.3 | MHz | 0.9947 | 0.9302 | 0.9814 | 0.9092 | 0.9859 | schematic, preamp and trimdac extracted |
| bandwidth_gain24 | 0.75 to 1.3 | MHz | 0.9933 | 0.9281 | 0.9798 | 0.9071 | 0.9852 | schematic, preamp and trimdac extracted |
| bandwidth_gain32 | 0.75 to 1.3 | MHz | 0.9911 | 0.925 | 0.9774 | 0.9041 | 0.9841 | schematic, preamp and trimdac extracted |
| gain_error_gain8 | -1.5 to 1.5 | % | 0.1277 | 0.2112 | -0.1767 | -0.7432 | 0.3593 | schematic, preamp and trimdac extracted |
| gain_error_gain16 | -1.5 to 1.5 | % | 0.109 | 0.1875 | -0.1933 | -0.7701 | 0.3431 | schematic, preamp and trimdac extracted |
| gain_error_gain24 | -1.5 to 1.5 | % | 0.09045 | 0.1638 | -0.2098 | -0.797 | 0.327 | schematic, preamp and trimdac extracted |
| gain_error_gain32 | -1.5 to 1.5 | % | 0.07188 | 0.1401 | -0.2263 | -0.8237 | 0.3108 | schematic, preamp and trimdac extracted |
| offset_calibrated | -0.6 to 0.6 | mV | -0.009104 | -0.01479 | -0.101 | -0.08333 | 0.005103 | schematic, preamp and trimdac extracted |
| offset_calibrated_mismatch | -0.6 to 0.6 | mV | 0.1818 |  |  |  |  | schematic, preamp and trimdac extracted |
| done_clocks | at most 40 | clocks | 32 | 32 | 32 | 32 | 32 | schematic, preamp and trimdac extracted |
| step_gain | -2 to 2 | % | 0.3674 | 0.381 | 0.0792 | -0.6206 | 0.6828 | schematic, preamp and trimdac extracted |
| frame | at most 2 | % | 1.687 |  |  |  |  | schematic, preamp and trimdac extracted |
| power | at most 4.5 | mW | 4.076 |  |  |  |  | schematic, preamp and trimdac extracted |
| calibration_yield | at least 95 | % | 100 | 100 | 100 | 100 | 100 | model, fitted to block runs on the schematic, preamp and trimdac extracted |
| code_agreement | -1 to 1 | codes | 0 | 0 | 0 | 0 | 0 | model against a transistor calibration on the schematic, preamp and trimdac extracted |
| thd_gain8 | at most -66 | dBc | -50.56 | -52.94 | -50.12 | -53.12 | -48.14 | model, fitted to DC sweeps on the schematic, preamp and trimdac extracted |
| phase_margin_preamp | at least 55 | deg | 67.98 | 71.76 | 75.06 | 72.7 | 64.99 | schematic, preamp and trimdac extracted |
| phase_margin_postamp | at least 55 | deg | 78.01 | 81.03 | 80.94 | 83.94 | 73.49 | schematic, preamp and trimdac extracted |
| phase_margin_filter | at least 55 | deg | 82.77 | 89.95 | 76.39 | 91.76 | 75.2 | schematic, preamp and trimdac extracted |
| phase_margin_driver | at least 55 | deg | 87.81 | 94.47 | 75.96 | 96.05 | 67.89 | schematic, preamp and trimdac extracted |
| logic_bench | at most 0 | failures | 0 |  |  |  |  | RTL in Verilator and Icarus |
| logic_reset | at most 0 | outputs | 0 |  |  |  |  | RTL in Verilator and Icarus |
| route_violations | at most 0 | violations | 0 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| setup_slack_slow | at least 0 | ns | 497.4 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| hold_slack_slow | at least 0 | ns | 0.5523 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| setup_slack_fast | at least 0 | ns | 499.2 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| hold_slack_fast | at least 0 | ns | 0.2948 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| timing_derate | at least 5 | % | 5 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| noise_preamp | at most 170 | uV |  | 162.8 |  | 164 |  | schematic, preamp and trimdac extracted |
| noise_chain | at most 105 | uV |  | 98.43 |  | 98.64 |  | schematic, preamp and trimdac extracted |
| follower_range | at most 5 | mV | 0.4571 | 0.8249 | 0.4498 | 1.239 | 0.3158 | schematic, preamp and trimdac extracted |
| dac_half_span | at least 4.5 | mV | 4.943 | 4.735 | 4.805 | 5.86 | 4.745 | schematic, preamp and trimdac extracted |
| pretrim_sigma | at most 1.125 (sigma of 30) | mV | 0.8668 | 0.9063 | 0.8731 | 0.9195 | 0.8221 | schematic, preamp and trimdac extracted |
| preamp_offset_sigma | at most 1.06 (sigma of 30) | mV | 0.9533 |  |  |  |  | schematic, preamp and trimdac extracted |
| preamp_gain_sigma | at most 0.5 (sigma of 30) | % | 0.1425 |  |  |  |  | schematic, preamp and trimdac extracted |
| driver_offset_sigma | at most 2 (sigma of 30) | mV | 1.363 |  |  |  |  | schematic, preamp and trimdac extracted |
| latch_offset_sigma | at most 4 (sigma of 30) | mV | 2.514 |  |  |  |  | schematic, preamp and trimdac extracted |

All three configurations ended in SIGNOFF PASS: `signoff/pelreadout.toml` (lock, 38 of 38
rows at every corner, and the three planted faults caught: the ladder tap by
gain_error_gain24, the DAC weight by the model's yield, the search polarity by the logic
bench), and the drawn blocks' own configurations `signoff/pelreadout_preamp.toml` and
`signoff/pelreadout_trimdac.toml` (zero DRC errors, LVS match, their rows on the extraction,
and the DAC's missing-unit layout fault caught by LVS). The stretch row thd_gain8 is printed
and gates nothing. It is not met, set by the preamp's third harmonic, and `signoff/pending`
lists it with the four changes tried, none of which met it within the noise and power rows. Each whole-channel transient took 244 to 337 s of CPU and the frame 493 s, over
the 120 s a transient that the CI budget allows, because the extracted preamp holds
every finger as a device, and the whole `.ci/run` took 53 minutes against the 30 it aims
at. Its 122 tests passed.

CI aims at 60 minutes of CPU, so that it ends within 30 minutes on two cores. At its end
`.ci/run` prints its own CPU and that of its children, and `benches/cpu_report.py` prints the
analysis CPU of every bench and corner of the signoff run, summed from the ngspice logs, with
each whole-channel transient over 120 s flagged. Neither gates CI, but a log without its CPU
line fails the report.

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
distortion model against a 1 ms transistor transient with a 100 kHz sine at tt and 1.62 V
(both outside CI), and `make flow` takes the controller through the stock OpenROAD flow into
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
