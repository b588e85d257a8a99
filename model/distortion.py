"""Harmonic distortion of the chain from a static polynomial and its linear response.

The chain is taken as a static nonlinearity followed by a linear filter:

    y(x) = c0 + c1 x + c2 x^2 + ... + cN x^N        fitted to a DC sweep, x the differential input
    Y_k  = |H(k f) / H(0)| P_k(A)                   P_k the kth harmonic of y(A sin wt)
    HD_k = Y_k / Y_1,  THD = sqrt(Y_2^2 + ... + Y_K^2) / Y_1

A is chosen so that Y_1 equals the wanted output amplitude. The nonlinearity sits mostly in the
preamp, ahead of the filter, which is why the filter weighs the harmonics after the polynomial.
"""

import numpy as np

SAMPLES_PER_PERIOD = 64


class FitError(ValueError):
    pass


def fit(x, y, order):
    """Least-squares coefficients c0 to cN and the residual of the fit, in volts."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError(f"input and output differ in shape: {x.shape} and {y.shape}")
    if x.size < 2 * (order + 1):
        raise FitError(f"{x.size} points are too few for a fit of order {order}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the sweep holds a value that is not a number")

    coefficients = np.polynomial.polynomial.polyfit(x, y, order)
    residual = y - np.polynomial.polynomial.polyval(x, coefficients)
    return coefficients, float(np.sqrt(np.mean(residual ** 2))), float(np.max(np.abs(residual)))


def harmonics(coefficients, amplitude, count):
    """Peak amplitudes of harmonics 1 to count of y(A sin wt), from one sampled period.

    One period of 64 samples holds every harmonic of a polynomial below order 32 exactly.
    """
    if len(coefficients) - 1 >= SAMPLES_PER_PERIOD // 2 or count >= SAMPLES_PER_PERIOD // 2:
        raise FitError("order or harmonic count too high for one period of 64 samples")
    phase = 2 * np.pi * np.arange(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    output = np.polynomial.polynomial.polyval(amplitude * np.sin(phase), coefficients)
    spectrum = np.abs(np.fft.rfft(output)) * 2 / SAMPLES_PER_PERIOD
    return spectrum[1:count + 1]


def input_amplitude(coefficients, output_peak, response):
    """Input peak that gives output_peak at the fundamental, after the response's first weight."""
    if coefficients[1] <= 0:
        raise FitError(f"the chain's slope is {coefficients[1]:.4g}, not positive: inputs or output inverted")
    amplitude = output_peak / (coefficients[1] * response[0])
    for _ in range(50):
        fundamental = harmonics(coefficients, amplitude, 1)[0] * response[0]
        step = output_peak / fundamental
        amplitude *= step
        if abs(step - 1) < 1e-12:
            return amplitude
    raise FitError("the input amplitude did not converge")


def distortion(coefficients, output_peak, response=None, count=5):
    """Input peak, harmonic levels in dBc (HD2 first) and THD in dBc at the given output peak.

    response holds |H(k f) / H(0)| for k = 1 to count, or None for a flat chain.
    """
    response = np.ones(count) if response is None else np.asarray(response, dtype=float)
    if response.shape != (count,):
        raise FitError(f"the response needs {count} weights, one a harmonic")
    amplitude = input_amplitude(coefficients, output_peak, response)
    levels = harmonics(coefficients, amplitude, count) * response
    relative = levels[1:] / levels[0]
    with np.errstate(divide="ignore"):
        hd_dbc = 20 * np.log10(relative)
        thd_dbc = 10 * np.log10(np.sum(relative ** 2))
    return amplitude, hd_dbc, float(thd_dbc)
