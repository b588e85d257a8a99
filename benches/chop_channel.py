"""Offset, ripple and chopping frequency after the chopped calibration, from the wave the deck wrote."""

import os
from pathlib import Path

import measure
from spice import BenchError, main, read_table, report

GAIN = 16
WINDOW_US = (82.0, 89.0)


def body():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if vdd <= 0:
        raise BenchError("not run by signoff: SIGNOFF_VDD unset")
    time, (out, vref, phase, current) = read_table(Path(folder) / "chop_wave.txt", 4)
    first, last, periods = measure.whole_periods(time, phase, vdd / 2, WINDOW_US[0] * 1e-6, WINDOW_US[1] * 1e-6)
    level = measure.period_average(time, out, first, last) - measure.period_average(time, vref, first, last)
    report({"offset_mv": 1000 * level / GAIN,
            "ripple_uv": 1e6 * measure.ripple_rms(time, out, first, last),
            "chop_mhz": periods / (last - first) / 1e6,
            "power_mw": -1000 * measure.period_average(time, current, first, last) * vdd})


if __name__ == "__main__":
    main(body)
