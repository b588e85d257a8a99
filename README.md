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
d_cosim and Verilator.

## Results

RESULTS_TABLE

## Use

Two commands do all set-up on a fresh machine, from the project's root:

| Command | Does |
|---|---|
| `make channel` | builds the controller and runs the whole-channel calibration transient at the typical corner, printing its figures |
| `make test` | builds the controller and passes the project's tests |

Sign-off uses `signoff`, the machine's sign-off command, which the project needs and does
not contain: `signoff run signoff/pelreadout.toml`. Only a last line of SIGNOFF PASS is
signed off. Items not yet met stand in `signoff/pending`, and `.ci/run` prints them.

The project also needs ngspice with d_cosim and `ngspice vlnggen`, Verilator, GNU make,
Python 3 with NumPy and pytest, and the SKY130 PDK under `$PDK_ROOT`.

## Files

| Folder | Holds |
|---|---|
| `cells/` | one block a file, and `pelreadout_core.spice`, which the benches include |
| `rtl/` | the controller and its d_cosim wrapper |
| `benches/` | ngspice decks and the command benches' scripts |
| `signoff/` | the configuration, the copy of the specification's limits, and the open items |
| `tests/` | tests of the measurement code, with `cases/` and `faults/` |
| `doc/` | the datasheet, the design review and the design notes |
