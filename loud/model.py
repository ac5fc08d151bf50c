"""Model of the ramp's static errors and noise, from parameters of block simulations.

The far-end level of code n at start trim t is

    V(n, t) = (112 + t + n) * Vref / 255

to first order. The model adds each unit's current error, the units' finite
output resistance against the output level, the load's voltage coefficient
(the segments' ratio), the reference loop's offset and the buffer's offset and
gain against its input level.
"""

from dataclasses import dataclass, field

import numpy as np

from loud import CODES
from loud.linearity import endpoint_fit, worst
from loud.noise import integrate_density

FIXED_UNITS = 112
RAMP_UNITS = CODES - 1
TRIM_UNITS = 31
REFERENCE_UNITS = 15
LOAD_SEGMENTS = 17
RATIO = REFERENCE_UNITS * LOAD_SEGMENTS
TRIM_NOMINAL = 16
VREF = 0.6
NOISE_BAND = (1e3, 1e9)

# the level is a fixed point of V = N * Iu(V) * RL(V), whose slope is near 1e-3
ITERATIONS = 40


@dataclass
class Curve:
    """A quantity against the output level, linear between the given levels."""

    levels: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.levels = np.asarray(self.levels, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.levels.ndim != 1 or self.levels.shape != self.values.shape or self.levels.size < 2:
            raise ValueError("a curve needs equal arrays of two or more levels and values")
        if not (np.all(np.isfinite(self.levels)) and np.all(np.isfinite(self.values))):
            raise ValueError("a curve holds a non-finite value")
        if np.any(np.diff(self.levels) <= 0):
            raise ValueError("a curve's levels must rise")

    @classmethod
    def constant(cls, value, low=0.0, high=2.0):
        return cls([low, high], [value, value])

    def __call__(self, level):
        level = np.asarray(level, dtype=float)
        if np.any(level < self.levels[0]) or np.any(level > self.levels[-1]):
            raise ValueError(f"a level lies outside the curve's {self.levels[0]:.3f} V to {self.levels[-1]:.3f} V")
        return np.interp(level, self.levels, self.values)


@dataclass
class Parameters:
    """Parameters of one corner; the defaults are the ideal ramp."""

    vref: float = VREF
    # V(rbias) less vref
    loop_offset: float = 0.0
    # 17 RL(V) / R_bias, with R_bias at the reference loop's level
    ratio: Curve = field(default_factory=lambda: Curve.constant(1.0))
    # unit current at output level V over the reference units' own current
    unit: Curve = field(default_factory=lambda: Curve.constant(1.0))
    # buffer output less input, against the input level
    buffer: Curve = field(default_factory=lambda: Curve.constant(0.0))
    # sigma(Iu)/Iu of one unit cell
    sigma_unit: float = 0.0
    # the buffer curves of mismatch samples, which the instances take in turn
    buffer_samples: list = field(default_factory=list)


@dataclass
class Errors:
    """Relative current error of every unit of one instance, or of many along a first axis."""

    ramp: np.ndarray
    fixed: np.ndarray
    trim: np.ndarray
    reference: np.ndarray

    @classmethod
    def none(cls):
        return cls(np.zeros(RAMP_UNITS), np.zeros(FIXED_UNITS), np.zeros(TRIM_UNITS), np.zeros(REFERENCE_UNITS))

    @classmethod
    def draw(cls, sigma, count, rng):
        def units(size):
            return sigma * rng.standard_normal((count, size))
        return cls(units(RAMP_UNITS), units(FIXED_UNITS), units(TRIM_UNITS), units(REFERENCE_UNITS))


def trim_units(trim):
    """Which of the 31 trim units are on: groups of 1, 2, 4, 8 and 16 in that order."""
    if not 0 <= trim <= TRIM_UNITS:
        raise ValueError(f"trim {trim} is not a 5-bit code")
    on = np.zeros(TRIM_UNITS, dtype=bool)
    for bit in range(5):
        if trim >> bit & 1:
            on[(1 << bit) - 1:(2 << bit) - 1] = True
    return on


def weights(trim, errors):
    """Sum of (1 + e) over the units on at each code, over the reference units' mean (1 + e)."""
    ramp = np.cumsum(1 + errors.ramp, axis=-1)
    ramp = np.concatenate([np.zeros(ramp.shape[:-1] + (1,)), ramp], axis=-1)
    fixed = np.sum(1 + errors.fixed, axis=-1, keepdims=True)
    trimmed = np.sum((1 + errors.trim) * trim_units(trim), axis=-1, keepdims=True)
    reference = np.mean(1 + errors.reference, axis=-1, keepdims=True)
    return (fixed + trimmed + ramp) / reference


def dac_levels(parameters, trim=TRIM_NOMINAL, errors=None):
    """Level of out_dac at every code, solved for the level-dependent terms."""
    errors = Errors.none() if errors is None else errors
    ideal = weights(trim, errors) * (parameters.vref + parameters.loop_offset) / RATIO
    level = ideal
    for _ in range(ITERATIONS):
        level = ideal * parameters.ratio(level) * parameters.unit(level)
    return level


def levels(parameters, trim=TRIM_NOMINAL, errors=None, buffers=None):
    """Far-end level of every code.

    buffers gives a buffer curve for each instance of errors, in place of the nominal one.
    """
    dac = dac_levels(parameters, trim, errors)
    if buffers is None:
        return dac + parameters.buffer(dac)
    dac = np.atleast_2d(dac)
    if len(buffers) != dac.shape[0]:
        raise ValueError(f"{len(buffers)} buffer curves for {dac.shape[0]} instances")
    return dac + np.array([buffer(row) for buffer, row in zip(buffers, dac)])


def inl(levels_of_codes):
    """INL in LSB of every code, end-point fit, along the last axis."""
    levels_of_codes = np.asarray(levels_of_codes, dtype=float)
    if levels_of_codes.ndim == 1:
        return endpoint_fit(levels_of_codes)[1]
    return np.array([endpoint_fit(row)[1] for row in levels_of_codes])


def agreement(model_inl, transistor_inl):
    """Signed difference of largest magnitude between the model's and the transistors' INL, and its code."""
    model_inl = np.asarray(model_inl, dtype=float)
    transistor_inl = np.asarray(transistor_inl, dtype=float)
    if model_inl.shape != (CODES,) or transistor_inl.shape != (CODES,):
        raise ValueError(f"need the INL of all {CODES} codes from both")
    difference = model_inl - transistor_inl
    return worst(difference), int(np.argmax(np.abs(difference)))


def instances(parameters, count, seed, trim=TRIM_NOMINAL):
    """INL of count instances, unit errors drawn with sigma_unit from a fixed seed and the buffer samples in turn."""
    errors = Errors.draw(parameters.sigma_unit, count, np.random.default_rng(seed))
    samples = parameters.buffer_samples
    buffers = [samples[index % len(samples)] for index in range(count)] if samples else None
    return inl(levels(parameters, trim, errors, buffers))


def yield_pct(instance_inl, limit=0.5):
    """Share of instances whose worst INL lies within the limit, in percent."""
    instance_inl = np.atleast_2d(instance_inl)
    if instance_inl.size == 0 or not np.all(np.isfinite(instance_inl)):
        raise ValueError("no finite INL to judge")
    within = np.max(np.abs(instance_inl), axis=-1) <= limit
    return 100.0 * np.mean(within)


@dataclass
class Noise:
    """Noise of the parts at code 128.

    currents holds the current density (A/sqrt(Hz)) that each part puts into
    out_dac, on the frequency grid, and transimpedance the gain from a current
    into out_dac to the far end. output holds the RMS noise at the far end of
    each part of the output stage, integrated over the band by its own .noise run.
    """

    frequency: np.ndarray
    transimpedance: np.ndarray
    currents: dict
    output: dict

    def __post_init__(self):
        shapes = {np.shape(self.frequency), np.shape(self.transimpedance)}
        shapes |= {np.shape(current) for current in self.currents.values()}
        if len(shapes) != 1:
            raise ValueError("noise parts must share one frequency grid")


def noise_parts(noise, band=NOISE_BAND):
    """RMS noise at the far end of each part, in V."""
    power = dict.fromkeys([*noise.currents, *noise.output], 0.0)
    for name, current in noise.currents.items():
        power[name] += integrate_density(noise.frequency, noise.transimpedance * current, *band) ** 2
    for name, value in noise.output.items():
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"noise of {name} is {value}")
        power[name] += value ** 2
    return {name: float(np.sqrt(value)) for name, value in power.items()}


def total_noise(noise, band=NOISE_BAND):
    """RMS noise at the far end, the parts uncorrelated."""
    return float(np.sqrt(sum(value ** 2 for value in noise_parts(noise, band).values())))
