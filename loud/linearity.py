import numpy as np


def endpoint_fit(levels, codes=None):
    """INL and DNL in LSB of a transfer curve, end-point fit.

    levels are the settled output levels in volts of codes 0 .. N-1, or of
    the rising codes given. Returns (lsb, inl, dnl) with inl per code and
    dnl per step between consecutive codes given, less its ideal size.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("need the levels of at least three codes")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold a non-finite value")
    if codes is None:
        codes = np.arange(levels.size)
    codes = np.asarray(codes)
    if codes.shape != levels.shape or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("need one whole code for each level")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes must rise")
    lsb = (levels[-1] - levels[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise ValueError("the curve does not rise from the first code to the last")
    inl = (levels - (levels[0] + lsb * (codes - codes[0]))) / lsb
    dnl = np.diff(levels) / lsb - np.diff(codes)
    return lsb, inl, dnl


def worst(errors):
    """Largest magnitude of a set of errors, keeping its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite errors to judge")
    return float(errors[np.argmax(np.abs(errors))])
