"""THD at gain 8 from a polynomial fitted to a DC sweep of the whole chain, weighted by its response."""

import sys

import numpy as np

import core_decks
import spice

sys.path.insert(0, str(spice.ROOT))
from model import distortion as model  # noqa: E402

GAIN = 8
OUTPUT_PEAK = 0.3
FREQUENCY = 100e3
HARMONICS = 5
FIT_ORDER = 5
SWEEP_PEAK = 0.04
SWEEP_STEP = 2e-3

# each node's small-signal gain from the differential input
NODES = {"preamp": ("xcore.pre_out", 4), "postamp": ("xcore.post_out", GAIN),
         "filter": ("xcore.filt_out", GAIN), "out": ("out", GAIN)}


def sweep_points():
    return int(round(2 * SWEEP_PEAK / SWEEP_STEP)) + 1


def sweep_deck(env, ftrim):
    nodes = " ".join(f"v({node})" for node, _ in NODES.values())
    return (core_decks.held_deck(env, "pelreadout transfer and response at gain 8",
                                 "Vdiff inp_src inn_src dc 0 ac 1\nRdet inp_src inp 700\n",
                                 core_decks.held_controls(GAIN, ftrim))
            + ".control\nset num_threads=1\nset wr_vecnames=false\n"
            + f"save v(inp) v(inn) {nodes}\n"
            + f"dc Vdiff {-SWEEP_PEAK} {SWEEP_PEAK} {SWEEP_STEP}\n"
            + f"wrdata transfer.txt v(inp) v(inn) {nodes}\n"
            + "ac lin 1 1k 1k\nwrdata response_low.txt vm(out)\n"
            + f"ac lin {HARMONICS} {FREQUENCY} {HARMONICS * FREQUENCY}\n"
            + "wrdata response_harmonics.txt vm(out)\n"
            + "rusage time\n.endc\n.end\n")


def read_transfer(path):
    """Differential input at the pins and the voltage of each node, from a whole sweep in order."""
    points = sweep_points()
    data = spice.load_numbers(path, 2 * (2 + len(NODES)), rows=points)
    if not np.all(np.isfinite(data)):
        raise spice.BenchError(f"{path} holds a value that is not a number")
    if not np.allclose(data[:, 0], np.linspace(-SWEEP_PEAK, SWEEP_PEAK, points), atol=SWEEP_STEP / 100):
        raise spice.BenchError(f"the sweep in {path} does not run from {-SWEEP_PEAK} to {SWEEP_PEAK} V")
    columns = data[:, 1::2]
    return columns[:, 0] - columns[:, 1], dict(zip(NODES, columns[:, 2:].T))


def read_response(low_path, harmonic_path):
    """|H(k f) / H(0)| at the output for k = 1 to 5, with H(0) taken at 1 kHz."""
    low = spice.load_numbers(low_path, 2, rows=1)
    high = spice.load_numbers(harmonic_path, 2, rows=HARMONICS)
    if not np.allclose(high[:, 0], FREQUENCY * np.arange(1, HARMONICS + 1), rtol=1e-6):
        raise spice.BenchError(f"{harmonic_path} is not at the harmonics of {FREQUENCY:g} Hz")
    response = high[:, 1] / low[0, 1]
    if not np.all(np.isfinite(response)) or np.any(response <= 0) or np.any(response > 1.5):
        raise spice.BenchError(f"unusable response in {harmonic_path}: {response}")
    return response


def node_fit(difference, voltage, name):
    coefficients, rms, worst = model.fit(difference, voltage, FIT_ORDER)
    nominal = NODES[name][1]
    if not 0.9 * nominal < coefficients[1] < 1.1 * nominal:
        raise spice.BenchError(f"gain {coefficients[1]:.4g} at {name} where {nominal} was expected")
    return coefficients, rms, worst


def figures(difference, voltages, response):
    coefficients, rms, worst = node_fit(difference, voltages["out"], "out")
    amplitude, hd_dbc, thd_dbc = model.distortion(coefficients, OUTPUT_PEAK, response, HARMONICS)
    if amplitude > SWEEP_PEAK:
        raise spice.BenchError(f"the input needs {amplitude * 1e3:.2f} mV peak, beyond the sweep")
    values = {"thd_dbc": thd_dbc, "hd2_dbc": hd_dbc[0], "hd3_dbc": hd_dbc[1], "hd4_dbc": hd_dbc[2],
              "hd5_dbc": hd_dbc[3], "input_mvpp": 2e3 * amplitude, "gain": coefficients[1],
              "fit_order": FIT_ORDER, "fit_residual_mv": 1e3 * rms, "fit_residual_max_mv": 1e3 * worst}

    # every node at the same input and without the filter's weights, so the first node that
    # reaches the output's figure is the block that sets it
    for name in NODES:
        node_coefficients, _, _ = node_fit(difference, voltages[name], name)
        levels = model.harmonics(node_coefficients, amplitude, HARMONICS)
        values[f"thd_static_{name}_dbc"] = 10 * np.log10(np.sum((levels[1:] / levels[0]) ** 2))
    return values


def body():
    env = spice.environment()
    ftrim = core_decks.tuned_code(env)
    spice.run(sweep_deck(env, ftrim), env["folder"], "distortion")
    difference, voltages = read_transfer(env["folder"] / "transfer.txt")
    response = read_response(env["folder"] / "response_low.txt", env["folder"] / "response_harmonics.txt")
    try:
        values = figures(difference, voltages, response)
    except model.FitError as error:
        raise spice.BenchError(str(error)) from error
    spice.report({"ftrim_code": ftrim, **values})


if __name__ == "__main__":
    spice.main(body)
