"""Draws the datasheet's plots from the folder of a whole signoff run, by default the last `make signoff`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "pelreadout" / "spec"
GAINS = (8, 16, 24, 32)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def response(folder):
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for gain in GAINS:
        data = np.loadtxt(folder / f"ac_gain{gain}.txt")
        frequency, output = data[:, 2], data[:, 3]
        axis.semilogx(frequency, 20 * np.log10(output), label=f"gain {gain}")
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(-40, 35)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out / (inp - inn) (dB)")
    axis.set_title("Response at tt, drawn blocks extracted, tuned filter")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "response_tt.png")


def calibration(folder):
    data = np.loadtxt(folder / "channel_wave.txt")
    time, out, vref, done = data[:, 0] * 1e6, data[:, 1], data[:, 3], data[:, 5]
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(time, out, label="out")
    axis.plot(time, vref, label="vref", linestyle="--")
    axis.plot(time, 0.55 + 0.1 * done / done.max(), label="done (scaled)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("volts")
    axis.set_title("Calibration and steps, gain 16, tt, drawn blocks extracted")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "calibration_tt.png")


def noise(folder):
    data = np.loadtxt(folder / "noise_density.txt")
    frequency, density = data[:, 0], data[:, 1]
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(frequency, density * 1e9)
    axis.set_xlim(1e3, 1e7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density, gain 16, tt (.noise estimate)")
    axis.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "noise_tt.png")


def yield_histogram(folders):
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    bins = np.linspace(-0.7, 0.7, 57)
    for corner, folder in folders.items():
        residuals = np.loadtxt(folder / "residuals.txt")
        axis.hist(residuals, bins=bins, histtype="step", label=corner)
    for limit in (-0.6, 0.6):
        axis.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlabel("offset at gain 16 after calibration (mV)")
    axis.set_ylabel("draws of 1000")
    axis.set_title("Calibration model, 1000 mismatch draws a corner")
    axis.legend(loc="upper left", fontsize="small")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "yield_histogram.png")


def main(run):
    folders = {name: run / name / "tt" for name in ("ac", "channel", "noise")}
    models = {corner: run / "model" / corner for corner in CORNERS}
    for folder in (*folders.values(), *models.values()):
        if not folder.is_dir():
            print(f"plots: no run in {folder}; run make signoff first", file=sys.stderr)
            return 1
    response(folders["ac"])
    calibration(folders["channel"])
    noise(folders["noise"])
    yield_histogram(models)
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else RUN))
