"""Figures taken from simulated responses."""

import numpy as np

from spice import BenchError


def magnitude_at(frequency, magnitude, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(magnitude))))


def bandwidth(frequency, magnitude, reference_frequency=10e3):
    """-3 dB frequency against the gain at the reference frequency, interpolated on log axes."""
    reference = magnitude_at(frequency, magnitude, reference_frequency)
    limit = reference / np.sqrt(2)
    start = int(np.searchsorted(frequency, reference_frequency))
    below = np.nonzero(magnitude[start:] < limit)[0]
    if below.size == 0:
        raise BenchError("the response never falls 3 dB inside the sweep")
    index = start + int(below[0])
    if index == 0:
        raise BenchError("the response starts below its own -3 dB level")
    f_low, f_high = np.log(frequency[index - 1]), np.log(frequency[index])
    m_low, m_high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = (np.log(limit) - m_low) / (m_high - m_low)
    return float(np.exp(f_low + fraction * (f_high - f_low)))


def gain_error_pct(frequency, magnitude, nominal, at=10e3):
    return 100.0 * (magnitude_at(frequency, magnitude, at) / nominal - 1.0)


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density in V/rtHz between two frequencies."""
    if frequency[0] > low or frequency[-1] < high:
        raise BenchError(f"the sweep does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def rising_edges(time, clock, level):
    """Times at which a clock crosses a level upwards, interpolated."""
    below = clock[:-1] < level
    crossing = np.nonzero(below & (clock[1:] >= level))[0]
    fraction = (level - clock[crossing]) / (clock[crossing + 1] - clock[crossing])
    return time[crossing] + fraction * (time[crossing + 1] - time[crossing])


def whole_periods(time, clock, level, start, stop, least=4):
    """First and last rising edge of a clock inside a window, at least a few periods apart."""
    edges = rising_edges(time, clock, level)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least + 1:
        raise BenchError(f"{inside.size} clock edges between {start:g} and {stop:g} s, fewer than {least + 1}")
    return float(inside[0]), float(inside[-1]), inside.size - 1


def period_average(time, value, start, stop):
    """Mean of a waveform over a span, integrated on its own time points."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def ripple_rms(time, value, start, stop, points=4000):
    """RMS of a waveform about its straight-line trend over a span."""
    grid = np.linspace(start, stop, points)
    sampled = np.interp(grid, time, value)
    trend = np.polyval(np.polyfit(grid, sampled, 1), grid)
    return float(np.sqrt(np.mean((sampled - trend) ** 2)))
