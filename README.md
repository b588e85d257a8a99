# pelreadout

pelreadout is a self-calibrating readout channel for one column of an imaging sensor, on
SKY130. It drives a 12-bit column ADC through a programmable-gain chain band-limited by a
1 MHz second-order Bessel filter. At power-up it tunes its filter against the clock, shorts
its inputs, nulls its own offset by a successive-approximation search on a trim DAC, and
asserts done. A second mode, selected by the chop input before reset is released, chops the
preamp at 11 to 13 MHz from a trimmed ring oscillator to lower its 1/f corner, and calibrates
with two DACs in two searches.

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

A clean-clone run of `.ci/run` on commit d5e5d6e, the first with the chopped mode, was
started on 2026-12-25 with CI=true, an empty HOME and shared/ beside it. When this text was
written it had not ended: its tests had passed (163), and the main configuration's spec
check had failed on 8 of 60 rows. Six of them stand in `signoff/pending` (the chopped
mode's gain-shift, high-end step-gain, gain-error and ripple rows, with their figures), and
two were not listed: chop_idle_current (0.39 uA at ss_hot against 0.1, a leaking delay in
the clock's flip-flop, mended in a later commit and rerun on the clock's bench) and
code_agreement (model and transistors 2 to 16 codes apart at tt, ss_hot and ss_cold; wider
gates in the latch low-pass's direct path, committed later, brought tt to 0 and ss_cold to
5 on the model bench alone, and the row stays listed). The run therefore cannot end green. The chopped mode's figures of that run are in
the datasheet, section "Chopped mode". Every plain-mode row other than code_agreement held
at every corner with the choppers straight in the path.

The table below is still that of the previous clean-clone run, of 1c54d49, before the
chopped mode was added.

The figures below come from one run of `.ci/run` in a clean clone of commit 1c54d49 on
2026-12-25, with CI=true and an empty HOME, which ran `signoff run` on every configuration in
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
from .noise with the controls held. The table was printed by `doc/results.py` from that run.
The commits after 1c54d49 change only the documents, a comment in `signoff/pelreadout.toml`
and the pending list.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | From |
|---|---|---|---|---|---|---|---|---|
| noise_gain16 | at most 230 | uV | 175.3 | 196.4 | 159.1 | 196.3 | 153.9 | schematic, preamp and trimdac extracted |
| bandwidth_gain8 | 0.75 to 1.3 | MHz | 0.9958 | 0.9321 | 0.982 | 0.9112 | 0.9865 | schematic, preamp and trimdac extracted |
| bandwidth_gain16 | 0.75 to 1.3 | MHz | 0.9952 | 0.9311 | 0.9812 | 0.9101 | 0.9863 | schematic, preamp and trimdac extracted |
| bandwidth_gain24 | 0.75 to 1.3 | MHz | 0.9938 | 0.9289 | 0.9796 | 0.908 | 0.9856 | schematic, preamp and trimdac extracted |
| bandwidth_gain32 | 0.75 to 1.3 | MHz | 0.9917 | 0.9259 | 0.9772 | 0.905 | 0.9845 | schematic, preamp and trimdac extracted |
| gain_error_gain8 | -1.5 to 1.5 | % | 0.02859 | 0.2136 | -0.4226 | -0.2974 | 0.2849 | schematic, preamp and trimdac extracted |
| gain_error_gain16 | -1.5 to 1.5 | % | 0.009996 | 0.1898 | -0.439 | -0.3244 | 0.2687 | schematic, preamp and trimdac extracted |
| gain_error_gain24 | -1.5 to 1.5 | % | -0.008562 | 0.1662 | -0.4555 | -0.3514 | 0.2526 | schematic, preamp and trimdac extracted |
| gain_error_gain32 | -1.5 to 1.5 | % | -0.02709 | 0.1425 | -0.4719 | -0.3782 | 0.2364 | schematic, preamp and trimdac extracted |
| offset_calibrated | -0.6 to 0.6 | mV | -0.07466 | -0.07825 | -0.01919 | -0.1621 | -0.05221 | schematic, preamp and trimdac extracted |
| offset_calibrated_mismatch | -0.6 to 0.6 | mV | -0.2878 |  |  |  |  | schematic, preamp and trimdac extracted |
| done_clocks | at most 40 | clocks | 32 | 32 | 32 | 32 | 32 | schematic, preamp and trimdac extracted |
| step_gain | -2 to 2 | % | 0.2789 | 0.3908 | -0.1517 | -0.1579 | 0.6236 | schematic, preamp and trimdac extracted |
| frame | at most 2 | % | 1.631 |  |  |  |  | schematic, preamp and trimdac extracted |
| power | at most 4.5 | mW | 4.062 |  |  |  |  | schematic, preamp and trimdac extracted |
| calibration_yield | at least 95 | % | 100 | 100 | 100 | 100 | 100 | model, fitted to block runs on the schematic, preamp and trimdac extracted |
| code_agreement | -1 to 1 | codes | 0 | 0 | 0 | 0 | 0 | model against a transistor calibration on the schematic, preamp and trimdac extracted |
| thd_gain8 | at most -66 | dBc | -50.21 | -52.65 | -49.66 | -53.29 | -47.77 | model, fitted to DC sweeps on the schematic, preamp and trimdac extracted |
| phase_margin_preamp | at least 55 | deg | 67.24 | 70.4 | 74.61 | 71.14 | 64.41 | schematic, preamp and trimdac extracted |
| phase_margin_postamp | at least 55 | deg | 78.02 | 81.04 | 80.96 | 83.94 | 73.5 | schematic, preamp and trimdac extracted |
| phase_margin_filter | at least 55 | deg | 82.77 | 89.95 | 76.38 | 91.76 | 75.2 | schematic, preamp and trimdac extracted |
| phase_margin_driver | at least 55 | deg | 87.79 | 94.46 | 75.95 | 96.06 | 67.87 | schematic, preamp and trimdac extracted |
| logic_bench | at most 0 | failures | 0 |  |  |  |  | RTL in Verilator and Icarus |
| logic_reset | at most 0 | outputs | 0 |  |  |  |  | RTL in Verilator and Icarus |
| route_violations | at most 0 | violations | 0 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| setup_slack_slow | at least 0 | ns | 497.4 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| hold_slack_slow | at least 0 | ns | 0.5523 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| setup_slack_fast | at least 0 | ns | 499.2 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| hold_slack_fast | at least 0 | ns | 0.2948 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| timing_derate | at least 5 | % | 5 |  |  |  |  | OpenROAD flow on sky130_fd_sc_hd |
| noise_preamp | at most 170 | uV |  | 158.3 |  | 158.5 |  | schematic, preamp and trimdac extracted |
| noise_chain | at most 105 | uV |  | 98.2 |  | 98.28 |  | schematic, preamp and trimdac extracted |
| follower_range | at most 5 | mV | 0.4571 | 0.8249 | 0.4498 | 1.239 | 0.3158 | schematic, preamp and trimdac extracted |
| dac_half_span | at least 4.5 | mV | 5.055 | 4.86 | 4.858 | 6.001 | 4.851 | schematic, preamp and trimdac extracted |
| pretrim_sigma | at most 1.125 (sigma of 30) | mV | 0.8284 | 0.869 | 0.8331 | 0.8743 | 0.7981 | schematic, preamp and trimdac extracted |
| preamp_offset_sigma | at most 1.06 (sigma of 30) | mV | 1.007 |  |  |  |  | schematic, preamp and trimdac extracted |
| preamp_gain_sigma | at most 0.5 (sigma of 30) | % | 0.2325 |  |  |  |  | schematic, preamp and trimdac extracted |
| driver_offset_sigma | at most 2 (sigma of 30) | mV | 1.363 |  |  |  |  | schematic, preamp and trimdac extracted |
| latch_offset_sigma | at most 4 (sigma of 30) | mV | 2.514 |  |  |  |  | schematic, preamp and trimdac extracted |
| model_yield | at least 95 | % | 100 | 100 | 100 | 100 | 100 | model, fitted to block runs on the schematic, preamp and trimdac extracted |

All four configurations ended in SIGNOFF PASS. `signoff/pelreadout.toml` passed the lock, 39
of 39 rows at every corner and the three planted faults: the ladder tap caught by
gain_error_gain24 (-19.8 to -20.4%), the DAC weight by the model_yield row (74 to 81%), and
the search polarity by the logic bench (365 failures). `signoff/pelreadout_mixed.toml` holds the
channel's gain at the mixed process corners that the locked ones leave out: -0.947 to -0.870%
at fs, 85 C, vcm 0.2 V and both supplies, and +0.882 to +0.938% at sf, -20 C, high passives,
1.62 V and vcm 0.2 V. The drawn blocks' own configurations `signoff/pelreadout_preamp.toml`
and `signoff/pelreadout_trimdac.toml` passed with zero DRC errors, an LVS match, their rows
on the extraction, the preamp's area goal (38,536 um2 against 40,000) and the DAC's
missing-unit layout fault caught by LVS. The stretch row thd_gain8 is printed and gates
nothing. It is out of reach, set by the preamp's third harmonic, and `signoff/pending` lists
it with its best figure. The 153 tests passed.

The run took 186.7 minutes of CPU (bash's `times` at the end of `.ci/run`) and 41 minutes on
8 cores, against the 60 minutes of CPU that CI aims at, so that it ends within 30 minutes on
two cores. The CPU report summed 146 minutes of ngspice analysis: each whole-channel
transient 213 to 241 s against its 120 s budget, the frame 356 s, the model bench 396 to
539 s a corner (its calibration transient 96 to 113 s), the model_yield bench 268 to 341 s a
corner and again under the DAC fault, and 287 s for the 30 offset_latch transients of the
latch's own row. `signoff/pending` lists the target with these figures.

At its end `.ci/run` prints its own CPU and that of its children, and
`benches/cpu_report.py` prints the analysis CPU of every bench and corner of the signoff run,
summed from the ngspice logs, with each whole-channel transient over 120 s flagged. Neither
gates CI, but a log without its CPU line fails the report.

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
