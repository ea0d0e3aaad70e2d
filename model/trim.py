"""Production trim of f0.

The procedure runs at 27 C and 1.3 V. It fits f0 at codes 16 and 48, takes 1/f0
as a straight line in the code (both banks add Cu per step), measures the code
nearest 8 kHz and its neighbour on the far side of the target, and keeps the closer.
It needs only a function that returns the fitted f0 at a code, so it runs on the
transistors in the trim bench and on the model for long records.
"""

import math

TARGET_HZ = 8000.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.3
FIRST_CODES = (16, 48)
BITS = 6
NOMINAL_CODE = 27
LAST_CODE = 2 ** BITS - 1


class TrimError(RuntimeError):
    pass


def trim(f0_at, target=TARGET_HZ):
    """The chosen code and every f0 measured on the way, as {code: f0}."""
    measured = {}

    def measure(code):
        if code not in measured:
            value = f0_at(code)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise TrimError(f"f0 at code {code} is {value!r}")
            measured[code] = float(value)
        return measured[code]

    low, high = FIRST_CODES
    slope = (1 / measure(high) - 1 / measure(low)) / (high - low)
    if slope <= 0:
        raise TrimError(f"f0 does not fall with the code: {measured[low]:.1f} Hz at {low}, {measured[high]:.1f} Hz at {high}")
    predicted = low + (1 / target - 1 / measured[low]) / slope
    code = min(max(round(predicted), 0), LAST_CODE)
    neighbour = min(max(code + (1 if measure(code) > target else -1), 0), LAST_CODE)
    measure(neighbour)
    best = min((code, neighbour), key=lambda one: (abs(measured[one] - target), one))
    return best, measured
