"""Trim bench: the production trim on the macro, then f0, Q and the passband gain at the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import Fixture  # noqa: E402
from model.fit import fit_biquad  # noqa: E402
from model.trim import NOMINAL_CODE, TRIM_TEMP, TRIM_VDD, trim  # noqa: E402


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
        bp_gain = fixture.gain_db(result["f0_hz"], "bp")

    for name, value in trimmed.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"f0_hz = {result['f0_hz']:.2f}")
    print(f"q = {result['q']:.4f}")
    print(f"gain_1k_db = {gain:.4f}")
    print(f"bp_gain_f0_db = {bp_gain:.4f}")
    print(f"fit_misfit = {result['misfit']:.2e}")


if __name__ == "__main__":
    main()
