"""Measurements, trim procedure and model of the LOUD ramp generator."""

# specification figures that the measurements are expressed in
START_TARGET = 0.300            # V, ramp start after trim
SPAN_NOMINAL = 0.600            # V, code 255 less code 0
CODES = 256
LSB = SPAN_NOMINAL / (CODES - 1)

