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
d_cosim and Verilator. The trim DAC is drawn by a Magic Tcl script in `layout/`, and the
channel is simulated with its extracted netlist.

## Results

All figures below are from the schematic (no block is drawn or extracted yet), from one
run of `signoff run signoff/pelreadout.toml` that `.ci/run` made in a clean clone on
2026-12-24. The corners are those of the specification: tt at 1.8 V and 27 C; ss_hot at
1.62 V and 85 C and ss_cold at 1.62 V and -20 C, both with high resistors and capacitors;
ff_cold at 1.98 V and -20 C with low ones. Gains 16 and 24 lie between the gain 8 and gain
32 figures shown. The signoff verdict of that run is SIGNOFF OPEN, so nothing is signed off.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Output noise, gain 16, 1 kHz to 10 MHz (.noise with the controls held: an estimate) | at most 230 | uV | 235 | 259 | 214 | 210 | missed |
| -3 dB bandwidth, gain 8 | 0.75 to 1.3 | MHz | 0.994 | 0.912 | 0.963 | 1.001 | met |
| -3 dB bandwidth, gain 32 | 0.75 to 1.3 | MHz | 0.989 | 0.907 | 0.959 | 0.999 | met |
| Gain error, gain 8 | -1.5 to 1.5 | % | +0.01 | -0.46 | -0.17 | +0.09 | met |
| Gain error, gain 32 | -1.5 to 1.5 | % | -0.03 | -0.51 | -0.21 | +0.06 | met |
| Offset after calibration, gain 16 | -0.6 to 0.6 | mV | 0.039 | 0.080 | 0.054 | 0.090 | met |
| Done after reset release | at most 40 | clocks | 32 | 32 | 32 | 32 | met |
| Settled step gain error, gain 16 | -2 to 2 | % | +0.14 | -0.43 | -0.01 | +0.32 | met |
| Power after calibration | at most 4.5 | mW | 3.42 | tt only | tt only | tt only | met |
| Worst settled error over a frame, all gains | at most 2 | % | 1.18 | tt only | tt only | tt only | met |
| Phase margin, preamp loop | at least 55 | deg | 71 | 74 | 79 | 67 | met |
| Phase margin, postamp at gain 2 | at least 55 | deg | 70 | 73 | 71 | 65 | met |
| Phase margin, filter amplifier | at least 55 | deg | 82 | 89 | 74 | 74 | met |
| Phase margin, driver at the ADC load | at least 55 | deg | 88 | 94 | 76 | 68 | met |
| Op-amp follower error, 0.6 to 1.2 V (project row) | at most 5 | mV | 0.46 | 0.82 | 0.45 | 0.32 | met |

Five fixed-seed tt mismatch samples of the same channel transient ended within 0.445 mV
of zero offset (limit 0.6 mV). The planted fault `tests/faults/ladder_tap.patch` was caught
by the gain error row at gain 24 (-20.4 %). Output noise at gain 16 is over its limit at tt
and ss_hot, and the model, logic and flow rows (calibration yield, code agreement, the
controller's bench and reset test, routing and timing) are not built yet; each stands in
`signoff/pending` with its reason, and `.ci/run` prints that list.

## Use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | Does |
|---|---|
| `make channel` | builds the controller and runs the whole-channel calibration transient at the typical corner, printing its figures |
| `make test` | builds the controller and passes the project's tests |

Other targets: `make layout` draws the blocks that have layouts under `build/layout/`,
`make noise-table CORNER=ss_hot` prints the output noise of each block and of the largest
devices at one corner, and `make crossings` runs the short benches at the crossings of the
specification's ranges that the locked corners leave out (outside CI).

Sign-off uses `signoff`, the machine's sign-off command, which the project needs and does
not contain: `signoff run signoff/pelreadout.toml`. Only a last line of SIGNOFF PASS is
signed off. Items not yet met stand in `signoff/pending`, and `.ci/run` prints them.

The project also needs ngspice with d_cosim and `ngspice vlnggen`, Verilator, Magic, GNU make,
Python 3 with NumPy and pytest (and matplotlib for `make plots`), and the SKY130 PDK under `$PDK_ROOT`.

## Files

| Folder | Holds |
|---|---|
| `cells/` | one block a file, and `pelreadout_core.spice`, which the benches include |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks and the command benches' scripts |
| `layout/` | Magic Tcl scripts that draw the blocks with layouts |
| `crossings/` | the configuration of the crossing runs |
| `signoff/` | the configurations, the copy of the specification's limits, and the open items |
| `tests/` | tests of the measurement code, with `cases/` and `faults/` |
| `doc/` | the datasheet, the design review, the design notes, plots and their scripts |
