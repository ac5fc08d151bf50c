"""Measurements, trim procedure and model of the LOUD ramp generator."""

import numpy as np

# specification figures that the measurements are expressed in
START_TARGET = 0.300            # V, ramp start after trim
SPAN_NOMINAL = 0.600            # V, code 255 less code 0
CODES = 256
LSB = SPAN_NOMINAL / (CODES - 1)



# code[7:0] and the trim bench's register sweep are Gray coded
def binary_to_gray(code):
    return code ^ (code >> 1)


def gray_to_binary(gray):
    """Binary of a Gray code, or of an array of them."""
    binary = np.array(gray, dtype=int)
    shift = binary >> 1
    while np.any(shift):
        binary ^= shift
        shift >>= 1
    return binary if binary.ndim else int(binary)
