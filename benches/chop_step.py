"""Step gain, gain error, ripple and power of the chopped mode, with the oscillator at each end of its tuned band."""

import core_decks
import measure
import spice

BAND_MHZ = (11.0, 13.0)
VSTEP = 0.018
GAIN = 16

# the chopping starts at 0.1 us from an operating point with the choppers straight, the detector
# steps from +VSTEP to -VSTEP at 2.05 us, and each level is averaged over whole chopping periods
START_US = 0.1
STEP_US = 2.05
END_US = 4.6
WINDOWS_US = ((1.2, 2.0), (3.8, 4.6))

# the phases' loads from CH2 and CH3 inside the preamp, the gate area of their switches and dummies
PHASE_LOAD = """\
xload1 ph1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload1b ph1_b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload2 ph2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xload2b ph2_b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
"""


def oscillator_codes(env):
    """Chopping frequency at each trim code, the oscillator alone with CH1 and the preamp's switches as its load."""
    runs = []
    for code in range(16):
        bits = "".join(f"alter Vk{bit} dc={env['vdd'] if code >> bit & 1 else 0}\n" for bit in range(4))
        runs.append(f"{bits}tran 1n 1u 0 1n\n"
                    f"meas tran first when v(ph1)=v(sense_half) rise=4\n"
                    f"meas tran last when v(ph1)=v(sense_half) rise=10\n"
                    f"let chop_mhz_{code} = 6 / (last - first) / 1e6\n"
                    f'echo "chop_mhz_{code} = $&chop_mhz_{code}"\n')
    deck = (f"pelreadout chopping frequency at each trim code\n.include {env['header']}\n"
            f".include {env['netlist']}\n" + f"""\
Vsupply vdd 0 {{vdd}}
Ibias vdd ibias 10u
Vsense_half sense_half 0 {{vdd/2}}
xbias vdd 0 ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clk pelreadout_bias
Ven en_src 0 PWL(0 0 20n 0 22n {{vdd}})
Ren en_src en 100
Vrun run_src 0 {{vdd}}
Rrun run_src run 100
Vk3 k3 0 0
Vk2 k2 0 0
Vk1 k1 0 0
Vk0 k0 0 0
xen en 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_2
xrun run 0 0 vdd vdd chop_run sky130_fd_sc_hd__buf_2
xk3 k3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xk2 k2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xk1 k1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xk0 k0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xclk vdd 0 ib_clk osc_en chop_run b3 b2 b1 b0 ph1 ph1_b ph2 ph2_b ring pelreadout_chopclk
xcclk ring 0 0 vdd vdd cclk sky130_fd_sc_hd__buf_2
Vcm cm 0 {{vcm}}
xchin vdd 0 cm cm gate_p gate_n ph1 ph1_b ph2 ph2_b pelreadout_chopin
Rgate_p gate_p cm 700
Rgate_n gate_n cm 700
{PHASE_LOAD}.option method=gear
.control
set num_threads=1
save v(ph1) v(sense_half)
{''.join(runs)}rusage time
.endc
.end
""")
    names = [f"chop_mhz_{code}" for code in range(16)]
    found = spice.figures(spice.run(deck, env["folder"], "oscillator"), names)
    return [found[name] for name in names]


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
            + f"""Vsense_half sense_half 0 {{vdd/2}}
.control
set num_threads=1
set wr_vecnames=false
save v(out) v(xcore.filt_out) v(xcore.ph1) v(vref) i(Vsupply) v(sense_half)
tran 2n {END_US}u 0 2n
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
        first, last, _ = measure.whole_periods(time, phase, env["vdd"] / 2, start * 1e-6, stop * 1e-6)
        levels[name] = {trace: measure.period_average(time, wave, first, last)
                        for trace, wave in (("out", out), ("filt", filtered), ("vref", vref), ("current", current))}
        ripple = max(ripple, measure.ripple_rms(time, out, first, last))
    step = 2 * VSTEP
    gain_out = (levels["high"]["out"] - levels["low"]["out"]) / step
    gain_filt = (levels["high"]["filt"] - levels["low"]["filt"]) / step
    zero = (levels["high"]["out"] + levels["low"]["out"]) / 2 - levels["high"]["vref"]
    return {"step_gain_error_pct": 100 * (gain_out / GAIN - 1),
            "gain_error_pct": 100 * (gain_filt / GAIN - 1),
            "ripple_uv": 1e6 * ripple,
            "offset_mv": 1000 * zero / gain_out,
            "power_mw": -1000 * levels["high"]["current"] * env["vdd"]}


def body():
    env = spice.environment()
    frequencies = oscillator_codes(env)
    codes = band_end_codes(frequencies)
    ftrim = core_decks.tuned_code(env)
    trim, trim_b = preset_codes(env, ftrim)
    values = {"ftrim_code": ftrim, "trim_code": trim, "trim_b_code": trim_b}
    for end, ctrim in codes.items():
        label = f"chopped_{end}"
        text = chopped_deck(env, ftrim, trim, trim_b, ctrim)
        spice.run(text.replace("wrdata chopped.txt", f"wrdata {label}.txt"), env["folder"], label)
        values[f"ctrim_{end}"] = ctrim
        values[f"chop_mhz_{end}"] = frequencies[ctrim]
        for name, value in chopped_figures(env, label).items():
            stem, unit = name.rsplit("_", 1)
            values[f"{stem}_{end}_{unit}"] = value
    values["ripple_uv"] = max(values["ripple_low_uv"], values["ripple_high_uv"])
    values["power_mw"] = max(values["power_low_mw"], values["power_high_mw"])
    spice.report(values)


if __name__ == "__main__":
    spice.main(body)
