"""THD for 400 mVpp out at 1 kHz at the trimmed code, with vin DC at vcm + 50 mV and vcm - 50 mV."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import os  # noqa: E402

from model.spectrum import thd_db  # noqa: E402
from model.spice import Fixture  # noqa: E402
from model.trim import trim_fixture  # noqa: E402

OFFSETS = (0.05, -0.05)
PERIODS = 4

with Fixture(os.environ.get("SIGNOFF_DIR", "build/thd"), extra=["vsource src vcm dc 0 ac 1 sin(0 0.2 1k)"]) as fixture:
    trimmed = trim_fixture(fixture)
    results = []
    for offset in OFFSETS:
        # tighter tolerances keep the integrator's own distortion well under -54 dB
        # the offset goes into the sine itself, since a source's dc value does not reach a transient
        data = fixture.table("v(lp)", f"alter @vsource[sin] = [ {offset} 0.2 1k ]", "option reltol=1e-4", "option vntol=1e-7",
                             "tran 1u 6m 0 1u")
        results.append(thd_db(data[:, 0], data[:, 1], 1e3, PERIODS))
        print(f"thd_offset_{'plus' if offset > 0 else 'minus'}_db = {results[-1]:.2f}")

print(f"code = {trimmed['code']}")
print(f"thd_db = {max(results):.2f}")
