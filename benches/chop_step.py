"""Step gain, gain error, ripple and power of the chopped mode, with the oscillator at each end of its tuned band."""

import re
import sys

import core_decks
import measure
import model_bench
import spice

BAND_MHZ = (11.0, 13.0)
VSTEP = 0.018
GAIN = 16

# the chopping starts at 0.1 us from an operating point with the choppers straight, the detector
# steps from +VSTEP to -VSTEP at 1.55 us, and each level is averaged over whole chopping periods.
# The output is within 0.01% of the step 1.4 us after it.
START_US = 0.1
STEP_US = 1.55
END_US = 3.55
WINDOWS_US = ((0.9, 1.5), (2.95, 3.55))

CODE_LINE = re.compile(r"^code ([0-9]+): chop_mhz ([-+0-9.eE]+) ")


def oscillator_codes(env):
    """Chopping frequency at each trim code, from the chopping clock's own bench at this corner."""
    deck = model_bench.bench_deck(env, "chopclk", env["header"])
    found = {}
    for line in spice.run(deck, env["folder"], "oscillator").splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    if sorted(found) != list(range(16)):
        raise spice.BenchError(f"the chopping clock's bench printed codes {sorted(found)}, not 0 to 15")
    return [found[code] for code in range(16)]


def band_end_codes(frequencies):
    """The lowest code at or above the band's lower end and the highest at or below its upper end."""
    inside = [code for code, frequency in enumerate(frequencies) if BAND_MHZ[0] <= frequency <= BAND_MHZ[1]]
    if not inside:
        raise spice.BenchError("no trim code puts the chopping clock inside "
                               f"{BAND_MHZ[0]:g} to {BAND_MHZ[1]:g} MHz: "
                               + ", ".join(f"{frequency:.2f}" for frequency in frequencies))
    return {"low": min(inside, key=lambda code: frequencies[code]),
            "high": max(inside, key=lambda code: frequencies[code])}


def search(levels, env, name, bits, start_code, slope_step):
    """A successive approximation emulated on two DC points, the largest code whose level is still above vref."""
    mid = dict(levels)
    up = dict(levels)
    for bit in range(bits):
        mid[f"{name}{bit}"] = start_code >> bit & 1
        up[f"{name}{bit}"] = (start_code + slope_step) >> bit & 1
    deck = (core_decks.held_deck(env, "pelreadout level at the start of a search", "Rdet inn_src inp 700\n", mid)
            + ".control\nset num_threads=1\nsave v(xcore.filt_out) v(vref)\nop\n"
            + "let level_mid = v(xcore.filt_out) - v(vref)\n"
            + 'echo "level_mid = $&level_mid"\n'
            + core_decks.alter_controls(up, env["vdd"]) + "op\n"
            + "let level_up = v(xcore.filt_out) - v(vref)\n"
            + 'echo "level_up = $&level_up"\n'
            + "rusage time\n.endc\n.end\n")
    found = spice.figures(spice.run(deck, env["folder"], f"search_{name}"), ["level_mid", "level_up"])
    return sar_code(found["level_mid"], found["level_up"], bits, start_code, slope_step)


def sar_code(level_mid, level_up, bits, start_code, slope_step):
    """The search on a straight-line level: each trial bit is kept while the level is still above vref."""
    slope = (level_up - level_mid) / slope_step
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if level_mid + slope * (trial - start_code) > 0:
            code = trial
    return code


def preset_codes(env, ftrim):
    """Both DAC codes of the chopped calibration, its two searches emulated on DC points with the choppers straight.

    The nominal circuit's preamp has nearly no offset of its own, so the chopped search on the second
    DAC, which sees only what follows CH3, finds the code that nulls the straight level."""
    levels = core_decks.held_controls(32, ftrim)
    levels.update(cal=1, bsrch=1)
    trim_b = search(levels, env, "e", 5, 0b10000, 4)
    levels.update({f"e{bit}": trim_b >> bit & 1 for bit in range(5)}, bsrch=0)
    trim = search(levels, env, "t", 6, 0b100000, 4)
    return trim, trim_b


def chopped_deck(env, ftrim, trim, trim_b, ctrim):
    levels = core_decks.held_controls(GAIN, ftrim, trim)
    levels.update({f"c{bit}": ctrim >> bit & 1 for bit in range(4)})
    levels.update({f"e{bit}": trim_b >> bit & 1 for bit in range(5)})
    held = {pin: level for pin, level in levels.items() if pin not in ("cen", "crun")}
    start = f"PWL(0 0 {START_US}u 0 {START_US + 0.002}u {{vdd}})"
    detector = (f"Vdet inp_src 0 PWL(0 {{vcm+{VSTEP}}} {STEP_US}u {{vcm+{VSTEP}}} "
                f"{STEP_US + 0.02}u {{vcm-{VSTEP}}})\nRdet inp_src inp 700\n")
    (a_start, a_stop), (b_start, b_stop) = WINDOWS_US
    return (core_decks.preamble(env, "pelreadout chopped step at preset codes") + core_decks.BENCH_SOURCES
            + detector + core_decks.control_sources(held)
            + f"Vcen cen_src 0 {start}\nRcen cen_src cen 100\nVcrun crun_src 0 {start}\nRcrun crun_src crun 100\n"
            + core_decks.CORE + "\n" + core_decks.ADC_LOAD + ".option noopiter\n"
            # at the default truncation-error bound the chopping period jitters by up to 0.8 ns
            # from one period to the next, which reads as ripple near 1 MHz at the output
            + ".option trtol=1\n"
            + f"""Vsense_half sense_half 0 {{vdd/2}}
.control
set num_threads=1
set wr_vecnames=false
save v(out) v(xcore.filt_out) v(xcore.ph1) v(vref) i(Vsupply) v(sense_half)
tran 0.5n {END_US}u 0 1n
wrdata chopped.txt v(out) v(xcore.filt_out) v(xcore.ph1) v(vref) i(Vsupply)
rusage time
.endc
.end
""")


def chopped_figures(env, label):
    time, (out, filtered, phase, vref, current) = spice.read_table(env["folder"] / f"{label}.txt", 5)
    levels = {}
    ripple = 0.0
    for name, (start, stop) in zip(("high", "low"), WINDOWS_US):
        first, last, periods = measure.whole_periods(time, phase, env["vdd"] / 2, start * 1e-6, stop * 1e-6)
        if name == "high":
            frequency = periods / (last - first)
        levels[name] = {trace: measure.period_average(time, wave, first, last)
                        for trace, wave in (("out", out), ("filt", filtered), ("vref", vref), ("current", current))}
        ripple = max(ripple, measure.ripple_rms(time, out, first, last))
    step = 2 * VSTEP
    gain_out = (levels["high"]["out"] - levels["low"]["out"]) / step
    gain_filt = (levels["high"]["filt"] - levels["low"]["filt"]) / step
    zero = (levels["high"]["out"] + levels["low"]["out"]) / 2 - levels["high"]["vref"]
    return {"chop_mhz": frequency / 1e6,
            "step_gain_error_pct": 100 * (gain_out / GAIN - 1),
            "gain_error_pct": 100 * (gain_filt / GAIN - 1),
            "ripple_uv": 1e6 * ripple,
            "offset_mv": 1000 * zero / gain_out,
            "power_mw": -1000 * levels["high"]["current"] * env["vdd"]}


def body():
    """One end of the tuned band a run, named on the command line, so that the two ends run side by side."""
    if len(sys.argv) != 2 or sys.argv[1] not in ("low", "high"):
        raise spice.BenchError("name the band end to run: low or high")
    end = sys.argv[1]
    env = spice.environment()
    ctrim = band_end_codes(oscillator_codes(env))[end]
    ftrim = core_decks.tuned_code(env)
    trim, trim_b = preset_codes(env, ftrim)
    values = {"ftrim_code": ftrim, "trim_code": trim, "trim_b_code": trim_b, "ctrim_code": ctrim}
    label = f"chopped_{end}"
    text = chopped_deck(env, ftrim, trim, trim_b, ctrim)
    spice.run(text.replace("wrdata chopped.txt", f"wrdata {label}.txt"), env["folder"], label)
    values.update(chopped_figures(env, label))
    spice.report(values)


if __name__ == "__main__":
    spice.main(body)
