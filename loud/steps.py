import numpy as np


def sample(time, signal, instants):
    """Signal at the given instants, linear between points."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the waveform")
    return np.interp(instants, time, signal)


def settle_errors(time, signal, edges, ends, codes, levels, delay, lsb):
    """Worst error of each step against its code's level, from delay after its edge to its end.

    edges are the clock edges that start the steps, ends the instants at
    which the steps end (usually the next edges), codes the code driven
    after each edge, and levels the settled level of every code. Returns
    the signed error of largest magnitude in each window, in LSB.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = np.asarray(edges, dtype=float)
    ends = np.asarray(ends, dtype=float)
    codes = np.asarray(codes, dtype=int)
    levels = np.asarray(levels, dtype=float)
    if not edges.shape == ends.shape == codes.shape:
        raise ValueError("one end and one code are needed for each edge")
    if np.any(ends <= edges + delay):
        raise ValueError("a step ends before its judging window opens")
    if codes.size and (codes.min() < 0 or codes.max() >= levels.size):
        raise ValueError("a code has no settled level")
    if lsb <= 0:
        raise ValueError("lsb must be positive")
    starts = edges + delay
    at_starts = sample(time, signal, starts)
    at_ends = sample(time, signal, ends)
    errors = np.empty(edges.size)
    for index, (start, stop) in enumerate(zip(starts, ends)):
        inside = (time > start) & (time < stop)
        window = np.concatenate(([at_starts[index]], signal[inside], [at_ends[index]])) - levels[codes[index]]
        errors[index] = window[np.argmax(np.abs(window))] / lsb
    return errors


def step_errors(step_levels):
    """Each step against the mean step, in units of the mean step.

    step_levels are the output levels of consecutive codes of one ramp.
    """
    step_levels = np.asarray(step_levels, dtype=float)
    if step_levels.size < 3:
        raise ValueError("need at least two steps")
    steps = np.diff(step_levels)
    mean = steps.mean()
    if mean <= 0:
        raise ValueError("the ramp does not rise")
    return steps / mean - 1.0


def settling_time(time, signal, start, target, tolerance, stop=None):
    """Time after start from which signal stays within tolerance of target, up to stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = time[-1] if stop is None else stop
    if stop > time[-1] or stop <= start:
        raise ValueError("the window must end after its start and within the waveform")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError("no waveform after the start")
    outside = np.nonzero(inside & (np.abs(signal - target) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == np.nonzero(inside)[0][-1]:
        raise ValueError("the signal has not settled by the end of the window")
    return float(time[last + 1] - start)
