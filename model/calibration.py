"""Offset calibration of the channel: the trim DAC, the offsets of each block and the controller's search.

Voltages are in mV referred to the channel's input unless a name says otherwise. A DAC step is
positive where a higher code lowers the output.
"""

from dataclasses import dataclass

import numpy as np

BITS = 6
MID_CODE = 1 << (BITS - 1)
LIMIT_MV = 0.6

# the feedback pair senses half the output through its dividers
DIVIDER = 0.5


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float

    @classmethod
    def of(cls, samples):
        samples = np.asarray(samples, dtype=float)
        if samples.size < 2 or not np.all(np.isfinite(samples)):
            raise ValueError("a spread needs at least two finite samples")
        return cls(float(samples.mean()), float(samples.std(ddof=1)))

    def draw(self, generator, count):
        return generator.normal(self.mean, self.sigma, count)


@dataclass(frozen=True)
class Fit:
    """What the block runs give at one corner."""

    preamp_gain: float
    chain_gain32: float
    chain_gain16: float
    bit_steps_mv: tuple
    half_step_mv: float
    preamp_offset_mv: Spread
    opamp_offset_mv: Spread
    latch_offset_mv: Spread
    corner: str = ""

    def __post_init__(self):
        if len(self.bit_steps_mv) != BITS:
            raise ValueError(f"the DAC has {BITS} bits, {len(self.bit_steps_mv)} steps were given")
        if min(self.preamp_gain, self.chain_gain32, self.chain_gain16) <= 0:
            raise ValueError("gains must be positive")

    @property
    def lsb_mv(self):
        return sum(self.bit_steps_mv) / (2 ** BITS - 1)

    @property
    def transconductance_ratio(self):
        """Input pair's over feedback pair's, each with its degeneration: the gain is this over the divider."""
        return self.preamp_gain * DIVIDER


def dac_shift_mv(fit, code):
    """Input-referred shift of the DAC at a code, relative to the mid code."""
    code = np.asarray(code)
    shift = np.zeros(code.shape)
    for bit, step in enumerate(fit.bit_steps_mv):
        shift = shift + step * (((code >> bit) & 1) - ((MID_CODE >> bit) & 1))
    return shift


def search(fit, pretrim_mv, latch_mv):
    """The controller's search: from the top bit down, a trial bit is kept while the latch says high.

    pretrim_mv is the input-referred level at the filter output during calibration at the mid
    code (cal high, so the half unit is in), and latch_mv the latch's threshold at its input.
    """
    pretrim_mv = np.asarray(pretrim_mv, dtype=float)
    threshold = np.asarray(latch_mv, dtype=float) / fit.chain_gain32
    code = np.full(pretrim_mv.shape, MID_CODE, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        out_high = pretrim_mv - dac_shift_mv(fit, trial) > threshold
        code = np.where(out_high, trial, trial & ~(1 << bit))
        if bit > 0:
            code = code | (1 << (bit - 1))
    return code


@dataclass
class Draws:
    preamp: np.ndarray
    postamp: np.ndarray
    filter: np.ndarray
    driver: np.ndarray
    latch: np.ndarray

    def pretrim_mv(self, fit):
        """Level seen by the latch at the mid code, with the half unit in."""
        return (self.preamp + self.postamp / fit.preamp_gain + self.filter / fit.chain_gain32
                - fit.half_step_mv)

    def residual_mv(self, fit, code):
        """Offset at gain 16 after release, with the half unit out."""
        return (self.preamp + self.postamp / fit.preamp_gain
                + (self.filter + self.driver) / fit.chain_gain16
                - dac_shift_mv(fit, code))


def draw(fit, count, seed):
    generator = np.random.default_rng(seed)
    return Draws(preamp=fit.preamp_offset_mv.draw(generator, count),
                 postamp=fit.opamp_offset_mv.draw(generator, count),
                 filter=fit.opamp_offset_mv.draw(generator, count),
                 driver=fit.opamp_offset_mv.draw(generator, count),
                 latch=fit.latch_offset_mv.draw(generator, count))


@dataclass(frozen=True)
class Yield:
    yield_pct: float
    residual_mean_mv: float
    residual_sigma_mv: float
    worst_mv: float
    residuals_mv: np.ndarray
    codes: np.ndarray


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def calibration_yield(fit, count=1000, seed=1):
    draws = draw(fit, count, seed)
    codes = search(fit, draws.pretrim_mv(fit), draws.latch)
    residuals = draws.residual_mv(fit, codes)
    return Yield(yield_pct=100.0 * np.mean(np.abs(residuals) <= LIMIT_MV),
                 residual_mean_mv=float(residuals.mean()),
                 residual_sigma_mv=float(residuals.std(ddof=1)),
                 worst_mv=worst(residuals),
                 residuals_mv=residuals,
                 codes=codes)


def predicted_code(fit, pretrim_mv):
    """Final code for a channel whose pre-trim level is known, with the latch at its mean threshold."""
    return int(search(fit, np.array([pretrim_mv]), np.array([fit.latch_offset_mv.mean]))[0])
