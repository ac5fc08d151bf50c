import numpy as np

from loud import SPAN_NOMINAL
from loud.trim import approximate

GAIN_BITS = 5
GAIN_CODES = 1 << GAIN_BITS
GAIN_NOMINAL = 15
# the middle of the step band of 0.1 % to 0.3 %, so the step farthest from it is the only one to judge
STEP_MIDDLE_PCT = 0.2


def checked(spans):
    spans = np.asarray(spans, dtype=float)
    if spans.shape != (GAIN_CODES,):
        raise ValueError(f"{spans.size} spans, expected one for each of the {GAIN_CODES} gain codes")
    if not np.all(np.isfinite(spans)):
        raise ValueError("a span is not finite")
    if spans[GAIN_NOMINAL] <= 0:
        raise ValueError(f"span at gain code {GAIN_NOMINAL} is not positive")
    return spans


def spans(starts, tops):
    """Span at every gain code, from its levels at code 0 and code 255."""
    starts = np.asarray(starts, dtype=float)
    tops = np.asarray(tops, dtype=float)
    if starts.shape != tops.shape:
        raise ValueError(f"{starts.size} starts against {tops.size} tops")
    return checked(tops - starts)


def ranges(spans):
    """(up, down) in %: the span at code 0 above, and at code 31 below, its value at code 15."""
    spans = checked(spans)
    nominal = spans[GAIN_NOMINAL]
    return 100 * (spans[0] / nominal - 1), 100 * (1 - spans[-1] / nominal)


def steps(spans):
    """Fall of the span from each gain code to the next, in % of the span at code 15; a rise is negative."""
    spans = checked(spans)
    return 100 * (spans[:-1] - spans[1:]) / spans[GAIN_NOMINAL]


def farthest_step(steps, middle=STEP_MIDDLE_PCT):
    """The step farthest from middle, with its sign, over every step given in any shape."""
    steps = np.ravel(np.asarray(steps, dtype=float))
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise ValueError("no finite steps to judge")
    return float(steps[np.argmax(np.abs(steps - middle))])


def worst_step(steps, middle=STEP_MIDDLE_PCT):
    """The step farthest from middle, with its sign, of the 31 steps of one gain register."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (GAIN_CODES - 1,):
        raise ValueError(f"{steps.size} steps, expected {GAIN_CODES - 1}")
    return farthest_step(steps, middle)


def search(measure, target=SPAN_NOMINAL, bits=GAIN_BITS):
    """Successive-approximation search of the gain trim: measure(gain) is the span in volts and falls as the code rises."""
    return approximate(measure, target, bits, "gain", "span", sense=-1)
