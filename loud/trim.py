import numpy as np

TRIM_BITS = 5


def approximate(measure, target, bits, register, quantity, sense=1):
    """Successive-approximation search of a trim register.

    measure(code) returns the quantity in volts at a code; it must rise with
    the code (sense 1) or fall (sense -1). The search finds the largest code
    whose quantity lies on the near side of target (at or below it if it
    rises, at or above it if it falls), then keeps whichever of it and the
    next code lies nearer. Out of range it keeps the end code. Returns
    (code, quantity, measured) where measured maps each code tried to its
    quantity.
    """
    measured = {}

    def value_of(code):
        if code not in measured:
            value = float(measure(code))
            if not np.isfinite(value):
                raise ValueError(f"{register} {code}: no finite {quantity} measured")
            measured[code] = value
        return sense * measured[code]

    aim = sense * target
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if value_of(trial) <= aim:
            code = trial

    choice = code
    if code + 1 < (1 << bits) and value_of(code) <= aim:
        if value_of(code + 1) - aim < aim - value_of(code):
            choice = code + 1
    tried = sorted(measured.items())
    if any(sense * later[1] <= sense * earlier[1] for earlier, later in zip(tried, tried[1:])):
        raise ValueError(f"{quantity} does not {'rise' if sense > 0 else 'fall'} with the {register} code")
    return choice, measured[choice], dict(tried)


def search(measure, target, bits=TRIM_BITS):
    """Successive-approximation search of the start trim: measure(trim) is the ramp start in volts and rises with the code."""
    return approximate(measure, target, bits, "trim", "start")


def drift(starts):
    """Largest less smallest start over temperature, from a map of temperature to start."""
    values = [float(value) for value in starts.values()]
    if len(values) < 2:
        raise ValueError("drift needs starts at two temperatures or more")
    if not all(np.isfinite(values)):
        raise ValueError("a start over temperature is not finite")
    return max(values) - min(values)
