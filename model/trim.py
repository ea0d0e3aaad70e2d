"""Production trim of f0, and the trim bench.

The procedure runs at 27 C and 1.3 V. It fits f0 at codes 16 and 48, takes 1/f0
as a straight line in the code (both banks add Cu per step), measures the code
nearest 8 kHz and its neighbour on the far side of the target, and keeps the closer.
It needs only a function that returns the fitted f0 at a code, so it runs on the
transistors here and on the model for long records.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.fit import fit_biquad  # noqa: E402
from model.spice import BITS, NOMINAL_CODE, Fixture  # noqa: E402

TARGET_HZ = 8000.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.3
FIRST_CODES = (16, 48)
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


def f0_of(fixture):
    freqs, response = fixture.response()
    return fit_biquad(freqs, response)


def trim_fixture(fixture):
    """Trim the macro in the fixture at 27 C and 1.3 V, then hold the code at the corner's supply and temperature."""
    vdd, temp = fixture.vdd, fixture.temp

    def f0_at(code):
        fixture.set(code=code)
        return f0_of(fixture)["f0_hz"]

    fixture.set(vdd=TRIM_VDD, temp=TRIM_TEMP)
    nominal = f0_at(NOMINAL_CODE)
    code, measured = trim(f0_at)
    fixture.set(vdd=vdd, temp=temp, code=code)
    return {"f0_nominal_hz": nominal, "f0_at_trim_hz": measured[code], "code": code, "trim_steps": len(measured)}


def main():
    with Fixture(os.environ.get("SIGNOFF_DIR", "build/trim"), extra=["vsource src vcm dc 0 ac 1"]) as fixture:
        trimmed = trim_fixture(fixture)
        result = f0_of(fixture)
        gain = fixture.gain_db(1000.0)

    for name, value in trimmed.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"f0_hz = {result['f0_hz']:.2f}")
    print(f"q = {result['q']:.4f}")
    print(f"gain_1k_db = {gain:.4f}")
    print(f"fit_misfit = {result['misfit']:.2e}")


if __name__ == "__main__":
    main()
