"""Worst settled error over the frame, from the samples that the frame deck holds."""

import os
from pathlib import Path

import numpy as np

from spice import BenchError, load_numbers, main, report


def frame_error_pct(samples):
    """Largest relative error of a held pixel, each measured from the zero pixel of its own gain."""
    worst = None
    for gain in np.unique(samples[:, 0]):
        block = samples[samples[:, 0] == gain]
        zeros = block[np.abs(block[:, 1]) < 1e-6]
        if len(zeros) != 1:
            raise BenchError(f"gain {gain:g} has {len(zeros)} zero pixels, expected one")
        signal = block[np.abs(block[:, 1]) >= 1e-6]
        if len(signal) == 0:
            raise BenchError(f"gain {gain:g} has no signal pixel")
        errors = 100.0 * ((signal[:, 2] - zeros[0, 2]) / (gain * signal[:, 1]) - 1.0)
        largest = errors[np.argmax(np.abs(errors))]
        if worst is None or abs(largest) > abs(worst):
            worst = largest
    return float(worst)


def read_samples(path):
    """Reads the 20 held pixels (gain, detector volts, held volts) of the frame deck."""
    return load_numbers(path, columns=3, rows=20)


def body():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    error = frame_error_pct(read_samples(Path(folder) / "frame_samples.txt"))
    report({"frame_error_pct": abs(error), "frame_error_signed_pct": error})


if __name__ == "__main__":
    main(body)
