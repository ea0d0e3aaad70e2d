"""THD for 400 mVpp out at the trimmed code, with vin DC at vcm + 50 mV and vcm - 50 mV.

The tone is 1 kHz at lp unless a frequency in Hz is given, as in `thd.py 4000`. `thd.py bp` measures
at bp instead, with the tone at the trimmed f0 at the corner's own supply and temperature.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.spectrum import thd_db  # noqa: E402
from benches.spice import Fixture  # noqa: E402
from benches.trim import f0_of, trim_fixture  # noqa: E402

OFFSETS = (0.05, -0.05)
PERIODS = 4
OUTPUT_PEAK = 0.2


argument = sys.argv[1] if len(sys.argv) > 1 else "1000"
output = "bp" if argument == "bp" else "lp"
if output == "lp":
    try:
        frequency = float(argument)
    except ValueError:
        sys.exit(f"thd: {argument!r} is neither a tone in Hz nor bp")
    if not 100 <= frequency <= 20e3:
        sys.exit(f"thd: {frequency:g} Hz is outside the audio band")

with Fixture(os.environ.get("SIGNOFF_DIR", "build/thd"), extra=["vsource src vcm dc 0 ac 1 sin(0 0.2 1k)"]) as fixture:
    trimmed = trim_fixture(fixture)

    # The bp tone is rounded to 1 Hz so that the sine and the analysis window agree exactly.
    if output == "bp":
        frequency = float(round(f0_of(fixture)["f0_hz"]))
        if not 1e3 <= frequency <= 20e3:
            sys.exit(f"thd: the trimmed f0 of {frequency:g} Hz is not a band-pass tone")

    # drive for 400 mVpp at the output, from the trimmed gain at the tone
    peak_in = OUTPUT_PEAK / 10 ** (fixture.gain_db(frequency, output) / 20)
    stop = 2e-3 + PERIODS / frequency
    step = min(1e-6, 1 / (100 * frequency))
    results = []
    for offset in OFFSETS:
        # tighter tolerances keep the integrator's own distortion well under -54 dB
        # the offset goes into the sine itself, since a source's dc value does not reach a transient
        data = fixture.table(f"v({output})", f"alter @vsource[sin] = [ {offset} {peak_in:.6f} {frequency:g} ]",
                             "option reltol=1e-4", "option vntol=1e-7", f"tran {step:g} {stop:g} 0 {step:g}")
        results.append(thd_db(data[:, 0], data[:, 1], frequency, PERIODS))
        print(f"thd_offset_{'plus' if offset > 0 else 'minus'}_db = {results[-1]:.2f}")

print(f"code = {trimmed['code']}")
if output == "bp":
    print(f"tone_hz = {frequency:g}")
print(f"peak_in_v = {peak_in:.4f}")
print(f"thd_db = {max(results):.2f}")
