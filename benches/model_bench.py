"""Calibration model fitted at one corner, its yield over 1000 draws, and its code against the transistors."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import core_decks
import spice
from spice import ROOT, BenchError

sys.path.insert(0, str(ROOT))
from model import calibration  # noqa: E402

MISMATCH_SEEDS = range(1, 31)
DRAWS = 1000
DRAW_SEED = 1

# seeds that gave 2 to 3 mV before trim in scans of the pretrim deck (design notes), the
# likeliest on the present netlists first, because each one tried costs a DC run of the chain
AGREEMENT_SEEDS = (97, 88, 110, 46, 72, 102, 109, 127, 33)
AGREEMENT_WINDOW_MV = (2.0, 3.0)

RELEASE_US = 12.2
CLOCK_US = 1.0


def corner_header(env, seed=None):
    """The corner's header, with mismatch switched on and a fixed seed when one is given."""
    if seed is None:
        return env["header"]
    text = Path(env["header"]).read_text()
    switch = re.compile(r"^\.param MC_MM_SWITCH=[01]\s*$", re.MULTILINE)
    option = re.compile(r"^(\.option .*?)\bseed=\d+", re.MULTILINE)
    if len(switch.findall(text)) != 1 or len(option.findall(text)) != 1:
        raise BenchError(f"the corner header {env['header']} has no single mismatch switch and seed")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = option.sub(lambda match: f"{match.group(1)}seed={seed}", text)
    path = env["folder"] / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def bench_deck(env, name, header, stop_after=()):
    """One of the project's deck benches, given the corner's models and cells as signoff would.

    With stop_after, the deck ends once it has printed those figures, and runs no analysis after them.
    """
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    if stop_after:
        printed = [index for index, line in enumerate(lines)
                   for figure in stop_after if line.strip().startswith(f'echo "{figure} = ')]
        if len(printed) != len(stop_after):
            raise BenchError(f"{name}.sp does not print each of {', '.join(stop_after)} once")
        lines = lines[:max(printed) + 1] + ["rusage time", ".endc", ".end"]
    core = ".include cells/pelreadout_core.spice"
    body = [f".include {ROOT / 'cells' / 'pelreadout_core.spice'}" if line.strip() == core else line
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {env['netlist']}"] + body) + "\n"


def run_bench(env, name, outputs, seed=None, stop=False):
    """Figures of a deck bench, and with stop, no analysis after the last of them."""
    label = name if seed is None else f"{name}_seed{seed}"
    deck = bench_deck(env, name, corner_header(env, seed), outputs if stop else ())
    return spice.figures(spice.run(deck, env["folder"], label), outputs)


def chain_gains(env):
    """Gain at 32 to the filter output and at 16 to the channel output, from DC points."""
    deck = (core_decks.held_deck(env, "pelreadout chain gain at 32 and 16",
                                 "Vdiff inp_src inn_src 0\nRdet inp_src inp 700\n",
                                 core_decks.held_controls(32, 0b10))
            + ".control\nset num_threads=1\nsave v(xcore.filt_out) v(out)\n"
            + "dc Vdiff -4m 4m 8m\n"
            + "let chain_gain32 = (v(xcore.filt_out)[1] - v(xcore.filt_out)[0]) / 8m\n"
            + 'echo "chain_gain32 = $&chain_gain32"\n'
            + core_decks.alter_controls(core_decks.held_controls(16, 0b10), env["vdd"])
            + "dc Vdiff -8m 8m 16m\n"
            + "let chain_gain16 = (v(out)[1] - v(out)[0]) / 16m\n"
            + 'echo "chain_gain16 = $&chain_gain16"\n'
            + "rusage time\n.endc\n.end\n")
    return spice.figures(spice.run(deck, env["folder"], "chain_gain"), ["chain_gain32", "chain_gain16"])


def fit_corner(env):
    names = [f"step{bit}_mv" for bit in range(calibration.BITS)] + ["half_step_mv"]
    dac = run_bench(env, "dac_step", names)
    preamp = run_bench(env, "offset_preamp", ["gain_error_pct"])
    gains = chain_gains(env)
    preamp_gain = 4 * (1 + preamp["gain_error_pct"] / 100)

    # the decks refer their figures to nominal gains, the model to measured ones
    to_input = 4 / preamp_gain
    preamp_offsets, opamp_offsets, latch_offsets = [], [], []
    for seed in MISMATCH_SEEDS:
        # the seeds' gains are not used, so their runs end after the offset
        offset = run_bench(env, "offset_preamp", ["offset_mv"], seed, stop=True)["offset_mv"]
        preamp_offsets.append(offset * to_input)
        opamp_offsets.append(run_bench(env, "offset_driver", ["offset_mv"], seed)["offset_mv"])
        latch_offsets.append(run_bench(env, "offset_latch", ["offset_mv"], seed)["offset_mv"])

    return calibration.Fit(
        corner=env.get("corner", ""),
        preamp_gain=preamp_gain,
        chain_gain32=gains["chain_gain32"],
        chain_gain16=gains["chain_gain16"],
        bit_steps_mv=tuple(dac[f"step{bit}_mv"] * to_input for bit in range(calibration.BITS)),
        half_step_mv=dac["half_step_mv"] * to_input,
        preamp_offset_mv=calibration.Spread.of(preamp_offsets),
        opamp_offset_mv=calibration.Spread.of(opamp_offsets),
        latch_offset_mv=calibration.Spread.of(latch_offsets))


def agreement_deck(env, header):
    """The controller calibrating the whole channel, cut short after done."""
    release = RELEASE_US
    search_start = release + 12 * CLOCK_US
    end = release + 33.5 * CLOCK_US
    bits = "\n".join(f"meas tran b{bit} find v(t{bit}) at={end - 0.3}u" for bit in range(6))
    return core_decks.preamble(dict(env, header=header), "pelreadout calibration at a known pre-trim offset") + f"""
Vsupply vsup 0 PWL(0 0 2u {{vdd}})
Rsupply vsup vdd 0.1
Ibias vdd ibias PWL(0 0 2u 10u)
Vref vref_src 0 {{vref}}
Rref vref_src vref 10
Vdet inp_src 0 {{vcm+5m}}
Rdet inp_src inp 700
Vcm inn_src 0 {{vcm}}
Rcm inn_src inn 10

Vclk clk_src 0 PULSE(0 {{vdd}} {CLOCK_US}u 2n 2n {CLOCK_US / 2 - 0.002}u {CLOCK_US}u)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 {release}u 0 {release + 0.002}u {{vdd}})
Rrst rst_src rst_n 50
Vgain1 gain1 0 0
Vgain0 gain0 0 {{vdd}}

{core_decks.controller("gain1", "gain0")}Vsense_vdd sense_vdd 0 {{vdd}}

* core first and the ADC after it, in the order of the pre-trim deck, so that a seed draws alike
{core_decks.CORE}
{core_decks.ADC_LOAD}
.control
set num_threads=1
save v(xcore.filt_out) v(vref) v(done) v(sense_vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 10n {end}u 0 20n
let supply = v(sense_vdd)[0]
meas tran filt_level avg v(xcore.filt_out) from={search_start - 1.5}u to={search_start - 0.1}u
meas tran ref_level avg v(vref) from={search_start - 1.5}u to={search_start - 0.1}u
let pretrim_tran_mv = 1000 * (filt_level - ref_level) / 32
echo "pretrim_tran_mv = $&pretrim_tran_mv"
meas tran done_level find v(done) at={end - 0.3}u
let done_high = floor(done_level / supply + 0.5)
echo "done_high = $&done_high"
{bits}
let trim_code = floor((32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0) / supply + 0.5)
echo "trim_code = $&trim_code"
rusage time
.endc
.end
"""


def agreement_seed(levels):
    """The first seed whose pre-trim level lies in the window in magnitude, from (seed, level in mV) pairs."""
    low, high = AGREEMENT_WINDOW_MV
    for seed, level in levels:
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise BenchError(f"seed {seed} has no pre-trim level but {level!r}")
        if low <= abs(level) <= high:
            return seed, level
    raise BenchError(f"no agreement seed lies between {low:g} and {high:g} mV before trim")


def pretrim_levels(env, fit):
    """Each candidate seed's offset before trim at the input, one pretrim run when it is asked for."""
    for seed in AGREEMENT_SEEDS:
        offset = run_bench(env, "pretrim", ["offset_mv"], seed)["offset_mv"]

        # the pre-trim deck refers to a nominal gain of 32
        yield seed, offset * 32 / fit.chain_gain32


def agreement(env, fit):
    seed, pretrim_mv = agreement_seed(pretrim_levels(env, fit))
    header = corner_header(env, seed)
    transistors = spice.figures(spice.run(agreement_deck(env, header), env["folder"], "agreement"),
                                ["pretrim_tran_mv", "done_high", "trim_code"])
    if transistors["done_high"] != 1:
        raise BenchError("the calibration transient ended without done")

    model_code = calibration.predicted_code(fit, pretrim_mv)
    return {"agreement_seed": seed,
            "pretrim_mv": pretrim_mv,
            "pretrim_tran_mv": transistors["pretrim_tran_mv"] * 32 / fit.chain_gain32,
            "model_code": model_code,
            "transistor_code": transistors["trim_code"],
            "code_error": model_code - transistors["trim_code"]}


def write_fit(env, fit, result):
    record = {
        "corner": fit.corner,
        "preamp_gain": fit.preamp_gain,
        "chain_gain32": fit.chain_gain32,
        "chain_gain16": fit.chain_gain16,
        "bit_steps_mv": list(fit.bit_steps_mv),
        "half_step_mv": fit.half_step_mv,
        "preamp_offset_mv": [fit.preamp_offset_mv.mean, fit.preamp_offset_mv.sigma],
        "opamp_offset_mv": [fit.opamp_offset_mv.mean, fit.opamp_offset_mv.sigma],
        "latch_offset_mv": [fit.latch_offset_mv.mean, fit.latch_offset_mv.sigma],
    }
    (env["folder"] / "fit.json").write_text(json.dumps(record, indent=1) + "\n")
    np.savetxt(env["folder"] / "residuals.txt", result.residuals_mv, fmt="%.6f",
               header=f"residual at gain 16 after calibration, mV, {DRAWS} draws, seed {DRAW_SEED}")


def body(with_agreement=True):
    env = spice.environment()
    env["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    fit = fit_corner(env)
    result = calibration.calibration_yield(fit, DRAWS, DRAW_SEED)
    write_fit(env, fit, result)
    values = {
        "yield_pct": result.yield_pct,
        "residual_mean_mv": result.residual_mean_mv,
        "residual_sigma_mv": result.residual_sigma_mv,
        "residual_worst_mv": result.worst_mv,
        "lsb_mv": fit.lsb_mv,
        "preamp_gain": fit.preamp_gain,
        "transconductance_ratio": fit.transconductance_ratio,
        "chain_gain32": fit.chain_gain32,
        "chain_gain16": fit.chain_gain16,
        "half_step_mv": fit.half_step_mv,
        "preamp_sigma_mv": fit.preamp_offset_mv.sigma,
        "opamp_sigma_mv": fit.opamp_offset_mv.sigma,
        "latch_sigma_mv": fit.latch_offset_mv.sigma,
    }
    values.update({f"step{bit}_mv": step for bit, step in enumerate(fit.bit_steps_mv)})
    if with_agreement:
        values.update(agreement(env, fit))
    spice.report(values)


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--yield-only"]):
        sys.exit("usage: model_bench.py [--yield-only]")
    spice.main(lambda: body(with_agreement=not sys.argv[1:]))
