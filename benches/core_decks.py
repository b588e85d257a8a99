"""The controller's own filter tuning, run on the transistors, and the core held at a fixed setting."""

from spice import ROOT, BenchError, figures, run

GAIN_TAPS = {8: "g2", 16: "g4", 24: "g6", 32: "g8"}

PLAIN_PINS = ["cal", "g8", "g6", "g4", "g2", "t5", "t4", "t3", "t2", "t1", "t0",
              "f1", "f0", "trst", "tchg", "tclk", "oclk"]
CHOP_PINS = ["cen", "crun", "c3", "c2", "c1", "c0", "e4", "e3", "e2", "e1", "e0", "bsrch", "lpf"]
CONTROL_PINS = PLAIN_PINS + CHOP_PINS

CORE = ("xcore vdd 0 inp inn vref ibias out "
        + " ".join(CONTROL_PINS) + " tune_fast out_high cclk pelreadout_core")

BENCH_SOURCES = """\
Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vcm inn_src 0 {vcm}
Rcm inn_src inn 10
"""

ADC_LOAD = """\
xadc_n out vdd adc_top 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_p out 0 adc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_c adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
"""


def preamble(env, title):
    return (f"{title}\n.include {env['header']}\n.include {env['netlist']}\n"
            f".include {ROOT / 'cells' / 'pelreadout_core.spice'}\n")


def controller_library():
    library = ROOT / "build" / "cosim" / "pelreadout_cosim.so"
    if not library.is_file():
        raise BenchError(f"no controller library {library}: run make cosim")
    return library


def controller(gain1, gain0, chopped=False, bridged=None):
    """The controller through d_cosim between bridges, from the bench's clk, rst_n and gain nodes, mode held.

    bridged names the outputs that drive analog nodes, all of them unless given."""
    outputs = PLAIN_PINS + ["done"] + CHOP_PINS
    digital = " ".join(f"d_{pin}" for pin in outputs)
    analog = outputs if bridged is None else [pin for pin in outputs if pin in bridged]
    if bridged is not None and len(analog) != len(bridged):
        raise BenchError(f"the controller has no outputs {sorted(set(bridged) - set(outputs))}")
    return f"""\
Vchop chop_src 0 {'{vdd}' if chopped else 0}
Rchop chop_src chop 50
abridge_in [clk rst_n chop {gain1} {gain0} tune_fast out_high cclk]
+ [d_clk d_rst_n d_chop d_gain1 d_gain0 d_tune_fast d_out_high d_cclk] to_logic
.model to_logic adc_bridge in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=10p fall_delay=10p
acontrol [d_clk d_rst_n d_chop d_gain1 d_gain0 d_tune_fast d_out_high d_cclk]
+ [{digital}] controller
.model controller d_cosim simulation="{controller_library()}" delay=10p
abridge_out [{' '.join(f"d_{pin}" for pin in analog)}]
+ [{' '.join(analog)}] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p
"""


# the tuner, its latch and control buffers, and the filter as the load on the code's buffers
TUNER_INSTANCES = ("xbrst", "xirst", "xbchg", "xichg", "xbtclk", "xbf1", "xif1", "xbf0", "xif0",
                   "xtune", "xtlatch", "xbtq", "xfilter")


def core_instances(names):
    """Instance lines of the core's netlist, continuation lines joined, with its vss as ground."""
    lines = []
    for line in (ROOT / "cells" / "pelreadout_core.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    found = {line.split()[0].lower(): line for line in lines if line[0] in "xX"}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("the core has no instances " + ", ".join(missing))
    return "".join(" ".join("0" if word == "vss" else word for word in found[name].split()) + "\n"
                   for name in names)


def tuned_code(env):
    """Runs reset release and the two tuning bits with the controller, and returns ftrim.

    The tuner shares only vref with the signal path, so the deck takes the tuner's blocks alone from
    the core's netlist. The channel bench runs the same tuning inside the whole core."""
    tuned = ["trst", "tchg", "tclk", "f1", "f0"]
    deck = preamble(env, "pelreadout filter tuning with the controller") + f"""\
Vsupply vdd 0 {{vdd}}
Vref vref_src 0 {{vref}}
Rref vref_src vref 10
Vclk clk_src 0 PULSE(0 {{vdd}} 1u 2n 2n 498n 1u)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 1.5u 0 1.502u {{vdd}})
Rrst rst_src rst_n 50
Vgain gain 0 0
Vlow low 0 0
Rout_high low out_high 100
Rcclk low cclk 100
{controller("gain", "gain", bridged=tuned)}{core_instances(TUNER_INSTANCES)}
* filter input and output held near vref, as the postamp and filter amplifier hold them
Rpost post_out vref 100
Rfilt filt_out vref 100
.option method=gear
.control
set num_threads=1
save v(f1) v(f0) v(vdd)
tran 10n 11u
meas tran level1 find v(f1) at=10.8u
meas tran level0 find v(f0) at=10.8u
meas tran supply find v(vdd) at=10.8u
let ftrim_found = 2 * floor(level1 / supply + 0.5) + floor(level0 / supply + 0.5)
echo "ftrim_found = $&ftrim_found"
rusage time
.endc
.end
"""
    code = figures(run(deck, env["folder"], "tuning"), ["ftrim_found"])["ftrim_found"]
    if code not in (0, 1, 2, 3):
        raise BenchError(f"tuning ended on a code of {code}")
    return int(code)


def held_controls(gain, ftrim, trim=0b100000):
    """DC levels on the control pins with calibration finished in the plain mode."""
    levels = {pin: 0 for pin in CONTROL_PINS}
    levels[GAIN_TAPS[gain]] = 1
    levels["trst"] = 1
    levels["f1"], levels["f0"] = (ftrim >> 1) & 1, ftrim & 1
    for bit in range(6):
        levels[f"t{bit}"] = (trim >> bit) & 1
    levels["c3"] = 1
    levels["e4"] = 1
    return levels


def control_sources(levels):
    return "".join(f"V{pin} {pin} 0 {{{'vdd' if level else '0'}}}\n" for pin, level in levels.items())


def alter_controls(levels, vdd):
    return "".join(f"alter V{pin} dc={vdd if level else 0}\n" for pin, level in levels.items())


def held_deck(env, title, detector, levels):
    """The core with its controls held, the bench's sources, the given detector and the ADC load, up to .control."""
    # signoff's HSPICE mode solves every operating point from a cold start, where Newton never
    # settles the closed loops, so go straight to gmin stepping, which starts from zero regardless
    return (preamble(env, title) + BENCH_SOURCES + detector
            + control_sources(levels) + CORE + "\n" + ADC_LOAD + ".option noopiter\n")
