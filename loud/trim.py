import numpy as np

TRIM_BITS = 5


def search(measure, target, bits=TRIM_BITS):
    """Successive-approximation search of the start trim.

    measure(trim) returns the ramp start in volts for a trim code and must
    rise with it. The search finds the largest code whose start lies at or
    below target, then keeps whichever of it and the next code lies nearer.
    Returns (trim, start, measured) where measured maps each code tried to
    its start.
    """
    measured = {}

    def start_of(code):
        if code not in measured:
            value = float(measure(code))
            if not np.isfinite(value):
                raise ValueError(f"trim {code}: no finite start measured")
            measured[code] = value
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if start_of(trial) <= target:
            code = trial

    choice = code
    if code + 1 < (1 << bits):
        above = start_of(code + 1)
        below = start_of(code)
        if below > target:
            choice = code
        elif above - target < target - below:
            choice = code + 1
    elif start_of(code) > target:
        raise ValueError("start lies above target at every trim")
    tried = sorted(measured.items())
    if any(later[1] <= earlier[1] for earlier, later in zip(tried, tried[1:])):
        raise ValueError("start does not rise with the trim code")
    return choice, measured[choice], dict(tried)


def drift(starts):
    """Largest less smallest start over temperature, from a map of temperature to start."""
    values = [float(value) for value in starts.values()]
    if len(values) < 2:
        raise ValueError("drift needs starts at two temperatures or more")
    if not all(np.isfinite(values)):
        raise ValueError("a start over temperature is not finite")
    return max(values) - min(values)
