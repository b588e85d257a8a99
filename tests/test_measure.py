import numpy as np
import pytest

import measure
from spice import BenchError


def single_pole(corner, gain=16.0):
    frequency = np.logspace(3, 8, 201)
    return frequency, gain / np.abs(1 + 1j * frequency / corner)


def bessel(f0, q=0.577, gain=8.0):
    frequency = np.logspace(3, 8, 201)
    s = 1j * frequency / f0
    return frequency, gain * np.abs(1 / (s ** 2 + s / q + 1))


def test_bandwidth_of_single_pole():
    frequency, magnitude = single_pole(1e6)
    assert measure.bandwidth(frequency, magnitude) == pytest.approx(1e6, rel=0.01)


def test_bandwidth_of_bessel_section():
    # a second-order Bessel section with f0 = 1.272 MHz has its -3 dB point at 1.0 MHz
    frequency, magnitude = bessel(1.272e6)
    assert measure.bandwidth(frequency, magnitude) == pytest.approx(1.0e6, rel=0.02)


def test_bandwidth_is_not_halved_or_doubled():
    frequency, magnitude = single_pole(2e6)
    assert measure.bandwidth(frequency, magnitude) == pytest.approx(2e6, rel=0.01)


def test_bandwidth_fails_when_response_never_falls():
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(BenchError):
        measure.bandwidth(frequency, np.full_like(frequency, 8.0))


def test_gain_error_sign():
    frequency = np.logspace(3, 6, 31)
    high = np.full_like(frequency, 16.16)
    low = np.full_like(frequency, 15.84)
    assert measure.gain_error_pct(frequency, high, 16) == pytest.approx(1.0, abs=1e-6)
    assert measure.gain_error_pct(frequency, low, 16) == pytest.approx(-1.0, abs=1e-6)


def test_gain_error_reads_10khz_not_lowest_point():
    frequency, magnitude = single_pole(20e3)
    expected = 100 * (1 / np.sqrt(1 + 0.25) - 1)
    assert measure.gain_error_pct(frequency, magnitude, 16) == pytest.approx(expected, abs=0.05)


def test_integrated_rms_of_flat_density():
    frequency = np.logspace(3, 7, 401)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * np.sqrt(10e6 - 1e3)
    assert measure.integrated_rms(frequency, density, 1e3, 10e6) == pytest.approx(expected, rel=0.001)


def test_integrated_rms_needs_the_whole_band():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(BenchError):
        measure.integrated_rms(frequency, np.ones_like(frequency), 1e3, 10e6)


def chopped(frequency=12e6, ripple=50e-6, level=0.9, span=2e-6):
    time = np.sort(np.concatenate((np.linspace(0, span, 20001), [0.31e-6, 0.93e-6])))
    phase = np.sin(2 * np.pi * frequency * time)
    clock = np.where(phase > 0, 1.8, 0.0)
    value = level + ripple * np.sqrt(2) * np.sin(2 * np.pi * frequency * time)
    return time, clock, value


def test_rising_edges_of_a_square_clock():
    time, clock, _ = chopped()
    edges = measure.rising_edges(time, clock, 0.9)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 / 12e6), rel=1e-3)


def test_whole_periods_average_away_the_ripple():
    time, clock, value = chopped()
    start, stop, periods = measure.whole_periods(time, clock, 0.9, 0.2e-6, 1.8e-6)
    assert periods == pytest.approx(12e6 * (stop - start), abs=1e-6)
    assert measure.period_average(time, value, start, stop) == pytest.approx(0.9, abs=1e-7)


def test_ripple_rms_of_a_sine_with_a_slope():
    time, clock, value = chopped()
    value = value + 1e-3 * time / time[-1]
    start, stop, _ = measure.whole_periods(time, clock, 0.9, 0.2e-6, 1.8e-6)
    assert measure.ripple_rms(time, value, start, stop) == pytest.approx(50e-6, rel=0.01)


def test_too_few_clock_edges_fail():
    time, clock, _ = chopped(frequency=1e6)
    with pytest.raises(BenchError):
        measure.whole_periods(time, clock, 0.9, 0.2e-6, 1.8e-6)
