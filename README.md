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
`layout/`, and the channel is simulated with their extracted netlists.

## Results

The figures below come from one run of `.ci/run` in a clean clone of commit 3026391 on
2026-12-25, which ran `signoff run` on every configuration in `signoff/`. The preamp and the
trim DAC were simulated from their extracted layouts (capacitance only) and every other block
from its schematic. The corners are those of the specification: tt at 1.8 V and 27 C;
ss_hot and ff_hot at 1.62 V and 85 C and ss_cold at 1.62 V and -20 C, all three with high
resistors and capacitors; ff_cold at 1.98 V and -20 C with low ones. The input common mode is
0.35 V at tt, 0.5 V at ss_cold and 0.2 V elsewhere. Rows with samples give the sigma of 30
fixed-seed mismatch samples, and offset_calibrated_mismatch the worst of 5. Output noise is
an estimate from .noise with the controls held. The table was printed by `doc/results.py`
from that run.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | From |
|---|---|---|---|---|---|---|---|---|
| noise_gain16 | at most 230 | uV | 179.2 | 200.5 | 161.8 | 201.1 | 157.8 | schematic, preamp and trimdac extracted |
| bandwidth_gain8 | 0.75 to 1.3 | MHz | 1.013 | 0.9351 | 0.9864 | 0.914 | 1.012 | schematic, preamp and trimdac extracted |
| bandwidth_gain16 | 0.75 to 1.3 | MHz | 1.012 | 0.9341 | 0.9857 | 0.9128 | 1.012 | schematic, preamp and trimdac extracted |
| bandwidth_gain24 | 0.75 to 1.3 | MHz | 1.011 | 0.9319 | 0.984 | 0.9107 | 1.011 | schematic, preamp and trimdac extracted |
| bandwidth_gain32 | 0.75 to 1.3 | MHz | 1.009 | 0.9288 | 0.9816 | 0.9076 | 1.01 | schematic, preamp and trimdac extracted |
| gain_error_gain8 | -1.5 to 1.5 | % | 0.1277 | 0.2071 | -0.1766 | -0.7739 | 0.3596 | schematic, preamp and trimdac extracted |
| gain_error_gain16 | -1.5 to 1.5 | % | 0.1091 | 0.1833 | -0.1932 | -0.8008 | 0.3434 | schematic, preamp and trimdac extracted |
| gain_error_gain24 | -1.5 to 1.5 | % | 0.09047 | 0.1596 | -0.2097 | -0.8276 | 0.3273 | schematic, preamp and trimdac extracted |
| gain_error_gain32 | -1.5 to 1.5 | % | 0.0719 | 0.136 | -0.2262 | -0.8544 | 0.3111 | schematic, preamp and trimdac extracted |
| offset_calibrated | -0.6 to 0.6 | mV | -0.009107 | -0.01481 | -0.101 | -0.08359 | 0.005103 | schematic, preamp and trimdac extracted |
| offset_calibrated_mismatch | -0.6 to 0.6 | mV | 0.1756 |  |  |  |  | schematic, preamp and trimdac extracted |
| done_clocks | at most 40 | clocks | 32 | 32 | 32 | 32 | 32 | schematic, preamp and trimdac extracted |
| step_gain | -2 to 2 | % | 0.3398 | 0.3049 | 0.07135 | -0.7155 | 0.6828 | schematic, preamp and trimdac extracted |
| frame | at most 2 | % | 1.687 |  |  |  |  | schematic, preamp and trimdac extracted |
| power | at most 4.5 | mW | 4.076 |  |  |  |  | schematic, preamp and trimdac extracted |
| phase_margin_preamp | at least 55 | deg | 67.98 | 71.76 | 75.06 | 72.7 | 64.99 | schematic, preamp and trimdac extracted |
| phase_margin_postamp | at least 55 | deg | 78.01 | 81.03 | 80.94 | 83.94 | 73.49 | schematic, preamp and trimdac extracted |
| phase_margin_filter | at least 55 | deg | 82.75 | 89.77 | 75.8 | 91.7 | 75.23 | schematic, preamp and trimdac extracted |
| phase_margin_driver | at least 55 | deg | 87.81 | 94.47 | 75.94 | 96.05 | 67.89 | schematic, preamp and trimdac extracted |
| noise_preamp | at most 170 | uV |  | 163.1 |  | 164.2 |  | schematic, preamp and trimdac extracted |
| noise_chain | at most 105 | uV |  | 98.55 |  | 98.73 |  | schematic, preamp and trimdac extracted |
| follower_range | at most 5 | mV | 0.4571 | 0.8249 | 0.4498 | 1.239 | 0.3158 | schematic, preamp and trimdac extracted |
| dac_half_span | at least 4.5 | mV | 4.943 | 4.735 | 4.805 | 5.86 | 4.745 | schematic, preamp and trimdac extracted |
| pretrim_sigma | at most 1.125 (sigma of 30) | mV | 0.8561 | 0.8959 | 0.8637 | 0.9103 | 0.8117 | schematic, preamp and trimdac extracted |
| preamp_offset_sigma | at most 1.06 (sigma of 30) | mV | 0.9533 |  |  |  |  | schematic, preamp and trimdac extracted |
| preamp_gain_sigma | at most 0.5 (sigma of 30) | % | 0.1425 |  |  |  |  | schematic, preamp and trimdac extracted |
| driver_offset_sigma | at most 2 (sigma of 30) | mV | 1.363 |  |  |  |  | schematic, preamp and trimdac extracted |
| latch_offset_sigma | at most 4 (sigma of 30) | mV | 2.514 |  |  |  |  | schematic, preamp and trimdac extracted |

The verdict of `signoff/pelreadout.toml` is SIGNOFF OPEN: every transistor row above is met
at every corner, and the planted ladder-tap fault was caught. What stays open is the
calibration model (yield and code agreement), the controller's own bench and reset test,
its OpenROAD flow (route violations, slacks and derate), the distortion row and two planted
faults, each listed with its reason in `signoff/pending`, which `.ci/run` prints. The
drawn blocks' own configurations, `signoff/pelreadout_preamp.toml` and
`signoff/pelreadout_trimdac.toml`, end in SIGNOFF PASS (zero DRC errors, LVS match, the
preamp's input noise and the DAC's code-31 to code-32 step on the extraction, and the DAC's
missing-unit layout fault caught by LVS). Only SIGNOFF PASS is signed off, so the channel
is not. Each whole-channel transient took 221 to 247 s of CPU and the frame 412 s, over the
3 minutes a transient that the CI budget assumed, because the extracted preamp holds every
finger as a device. The whole `.ci/run` took 14 minutes, and its 42 tests passed.

## Use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | Does |
|---|---|
| `make channel` | builds the controller and runs the whole-channel calibration transient at the typical corner, printing its figures |
| `make test` | builds the controller and passes the project's tests |

Other targets: `make layout` draws the blocks that have layouts under `build/layout/`,
`make noise-table CORNER=ss_hot` prints the output noise of each block and of the largest
devices at one corner, `make crossings` runs the short benches at the crossings of the
specification's ranges that the locked corners leave out, `make thd-check` checks the
distortion model against a 1 ms transistor transient with a 100 kHz sine at tt and 1.62 V
(both outside CI), and `make flow` takes the controller through the stock OpenROAD flow into
`build/flow/` and prints its route violations, slacks and derate.

Sign-off uses `signoff`, the machine's sign-off command, which the project needs and does
not contain: `signoff run signoff/pelreadout.toml`. Only a last line of SIGNOFF PASS is
signed off. Items not yet met stand in `signoff/pending`, and `.ci/run` prints them.

The project also needs ngspice with d_cosim and `ngspice vlnggen`, Verilator, Magic, GNU make,
OpenROAD Flow Scripts under `$FLOW_HOME` (with Yosys's built-in slang reader),
Python 3 with NumPy and pytest (and matplotlib for `make plots`), and the SKY130 PDK under `$PDK_ROOT`.

## Files

| Folder | Holds |
|---|---|
| `cells/` | one block a file, and `pelreadout_core.spice`, which the benches include |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks and the command benches' scripts |
| `layout/` | Magic Tcl scripts that draw the blocks with layouts |
| `flow/` | the controller's OpenROAD configuration, its constraints and the script that runs and judges the flow |
| `crossings/` | the configuration of the crossing runs |
| `signoff/` | the configurations, the copy of the specification's limits, and the open items |
| `tests/` | tests of the measurement code, with `cases/` and `faults/` |
| `doc/` | the datasheet, the design review, the design notes, plots and their scripts |
