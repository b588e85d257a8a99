"""Draws the datasheet's plots from the runs that `make plots` leaves in build/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
GAINS = (8, 16, 24, 32)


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


def main():
    ac = RUNS / "pelreadout.sim.ac" / "spec" / "ac" / "tt"
    channel = RUNS / "pelreadout.sim.channel" / "spec" / "channel" / "tt"
    for folder in (ac, channel):
        if not folder.is_dir():
            print(f"plots: no run in {folder}; run make plots", file=sys.stderr)
            return 1
    response(ac)
    calibration(channel)
    return 0


if __name__ == "__main__":
    sys.exit(main())
