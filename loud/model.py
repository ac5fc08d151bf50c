"""Model of the ramp's static errors and noise, from parameters of block simulations.

The reference segment holds 14 units and (17 + g)/32 of a unit, so the far-end
level of code n at start trim t and gain trim g is

    V(n, t, g) = (112 + t + n) * Vref * 480 / (255 * (465 + g))

to first order, and (112 + t + n) * Vref / 255 at g = 15. The model adds each
unit's current error, the errors of the gain trim's two sources and of its
divider's shares, the units' finite output resistance against the output level,
the load's voltage coefficient (the segments' ratio), the reference loop's
offset and the buffer's offset and gain against its input level.
"""

from dataclasses import dataclass, field

import numpy as np

from loud import CODES
from loud.gain import GAIN_CODES, GAIN_NOMINAL, farthest_step
from loud.linearity import endpoint_fit, worst
from loud.noise import integrate_density

FIXED_UNITS = 112
RAMP_UNITS = CODES - 1
TRIM_UNITS = 31
TRIM_NOMINAL = 16
LOAD_SEGMENTS = 17
VREF = 0.6
NOISE_BAND = (1e3, 1e9)

# gain trim: two unit sources into 64 divider devices of 1/32 unit each
WHOLE_REFERENCE_UNITS = 14
GAIN_SOURCES = 2
FRACTIONS = 32
DIVIDER_DEVICES = GAIN_SOURCES * FRACTIONS
FIXED_FRACTIONS = 17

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
    # sigma(Iu)/Iu of one unit cell, and of each of the gain trim's two sources
    sigma_unit: float = 0.0
    # sigma of one gain trim divider device's share of its two sources' current, which the
    # model bench measures on a mismatch sample of 32 gain_trim blocks
    sigma_divider: float = 0.0
    # the buffer curves of mismatch samples, which the instances take in turn
    buffer_samples: list = field(default_factory=list)


@dataclass
class Errors:
    """Relative current error of every unit and divider share of one instance, or of many along a first axis."""

    ramp: np.ndarray
    fixed: np.ndarray
    trim: np.ndarray
    reference: np.ndarray
    sources: np.ndarray
    divider: np.ndarray

    @classmethod
    def none(cls):
        return cls(np.zeros(RAMP_UNITS), np.zeros(FIXED_UNITS), np.zeros(TRIM_UNITS),
                   np.zeros(WHOLE_REFERENCE_UNITS), np.zeros(GAIN_SOURCES), np.zeros(DIVIDER_DEVICES))

    @classmethod
    def draw(cls, sigma_unit, sigma_divider, count, rng):
        def draws(sigma, size):
            return sigma * rng.standard_normal((count, size))
        return cls(draws(sigma_unit, RAMP_UNITS), draws(sigma_unit, FIXED_UNITS), draws(sigma_unit, TRIM_UNITS),
                   draws(sigma_unit, WHOLE_REFERENCE_UNITS), draws(sigma_unit, GAIN_SOURCES),
                   draws(sigma_divider, DIVIDER_DEVICES))


def five_bit(code, name):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or not 0 <= code < 32:
        raise ValueError(f"{name} {code!r} is not a 5-bit code")
    return int(code)


def binary_groups(code):
    """Which of 31 devices a 5-bit code turns on: groups of 1, 2, 4, 8 and 16 in that order."""
    on = np.zeros(31, dtype=bool)
    for bit in range(5):
        if code >> bit & 1:
            on[(1 << bit) - 1:(2 << bit) - 1] = True
    return on


def trim_units(trim):
    """Which of the 31 trim units are on."""
    return binary_groups(five_bit(trim, "trim"))


def gain_devices(gain):
    """Which of the 64 divider devices feed the reference: 17 always, then the groups that gain turns on.

    The last 16 always go to vss.
    """
    on = np.zeros(DIVIDER_DEVICES, dtype=bool)
    on[:FIXED_FRACTIONS] = True
    on[FIXED_FRACTIONS:FIXED_FRACTIONS + 31] = binary_groups(five_bit(gain, "gain"))
    return on


def reference_units(gain=GAIN_NOMINAL):
    """Ideal current of the reference segment in units, 14 + (17 + g)/32."""
    return WHOLE_REFERENCE_UNITS + (FIXED_FRACTIONS + five_bit(gain, "gain")) / FRACTIONS


def reference_current(gain, errors):
    """Current of the reference segment in units: the whole units and the divider's shares that gain steers in."""
    whole = np.sum(1 + errors.reference, axis=-1, keepdims=True)
    sources = np.sum(1 + errors.sources, axis=-1, keepdims=True)
    shares = 1 + errors.divider
    steered = np.sum(shares * gain_devices(gain), axis=-1, keepdims=True) / np.sum(shares, axis=-1, keepdims=True)
    return whole + sources * steered


def weights(trim, errors):
    """Sum of (1 + e) over the units on at each code."""
    ramp = np.cumsum(1 + errors.ramp, axis=-1)
    ramp = np.concatenate([np.zeros(ramp.shape[:-1] + (1,)), ramp], axis=-1)
    fixed = np.sum(1 + errors.fixed, axis=-1, keepdims=True)
    trimmed = np.sum((1 + errors.trim) * trim_units(trim), axis=-1, keepdims=True)
    return fixed + trimmed + ramp


def solve(parameters, ideal):
    """Levels of out_dac from their first-order values, through the level-dependent terms."""
    level = ideal
    for _ in range(ITERATIONS):
        level = ideal * parameters.ratio(level) * parameters.unit(level)
    return level


def dac_levels(parameters, trim=TRIM_NOMINAL, gain=GAIN_NOMINAL, errors=None, codes=slice(None)):
    """Level of out_dac at every code, or at the codes given."""
    errors = Errors.none() if errors is None else errors
    scale = (parameters.vref + parameters.loop_offset) / (LOAD_SEGMENTS * reference_current(gain, errors))
    return solve(parameters, weights(trim, errors)[..., codes] * scale)


def far_levels(parameters, dac, buffers=None):
    """Far-end levels of out_dac's levels, through the nominal buffer or through one curve for each instance."""
    if buffers is None:
        return dac + parameters.buffer(dac)
    dac = np.atleast_2d(dac)
    if len(buffers) != dac.shape[0]:
        raise ValueError(f"{len(buffers)} buffer curves for {dac.shape[0]} instances")
    return dac + np.array([buffer(row) for buffer, row in zip(buffers, dac)])


def levels(parameters, trim=TRIM_NOMINAL, gain=GAIN_NOMINAL, errors=None, buffers=None):
    """Far-end level of every code.

    buffers gives a buffer curve for each instance of errors, in place of the nominal one.
    """
    return far_levels(parameters, dac_levels(parameters, trim, gain, errors), buffers)


def spans(parameters, trim=TRIM_NOMINAL, errors=None, buffers=None):
    """Code 255 less code 0 at far end for every gain code, along the last axis."""
    ends = [far_levels(parameters, dac_levels(parameters, trim, gain, errors, [0, -1]), buffers)
            for gain in range(GAIN_CODES)]
    return np.stack([end[..., 1] - end[..., 0] for end in ends], axis=-1)


def checked_spans(spans_of_gains):
    spans_of_gains = np.asarray(spans_of_gains, dtype=float)
    if spans_of_gains.shape[-1:] != (GAIN_CODES,) or not np.all(np.isfinite(spans_of_gains)):
        raise ValueError(f"need a finite span at each of the {GAIN_CODES} gain codes")
    return spans_of_gains


def gain_range_pct(spans_of_gains):
    """The smaller move of the span at g = 0 and at g = 31 from its value at g = 15, in percent."""
    spans_of_gains = checked_spans(spans_of_gains)
    nominal = spans_of_gains[..., GAIN_NOMINAL]
    low = np.abs(spans_of_gains[..., 0] / nominal - 1)
    high = np.abs(spans_of_gains[..., -1] / nominal - 1)
    return 100 * np.minimum(low, high)


def gain_steps_pct(spans_of_gains):
    """Fall of the span from each gain code to the next, in percent of the span at g = 15."""
    spans_of_gains = checked_spans(spans_of_gains)
    return -100 * np.diff(spans_of_gains, axis=-1) / spans_of_gains[..., GAIN_NOMINAL, None]


def worst_step(steps_pct):
    """The step farthest from 0.2 %, over every step of every instance given."""
    return farthest_step(steps_pct)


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


def instance_errors(parameters, count, seed):
    """Errors of count instances from a fixed seed, and the buffer samples in turn."""
    errors = Errors.draw(parameters.sigma_unit, parameters.sigma_divider, count, np.random.default_rng(seed))
    samples = parameters.buffer_samples
    buffers = [samples[index % len(samples)] for index in range(count)] if samples else None
    return errors, buffers


def instances(parameters, count, seed, trim=TRIM_NOMINAL, gain=GAIN_NOMINAL):
    """INL of count instances."""
    errors, buffers = instance_errors(parameters, count, seed)
    return inl(levels(parameters, trim, gain, errors, buffers))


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
