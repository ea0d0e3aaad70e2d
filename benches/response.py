"""The trimmed filter's response from 100 Hz to 100 kHz, written to response.txt for the datasheet plot."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import Fixture  # noqa: E402
from benches.trim import f0_of, trim_fixture  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "build/response"))
with Fixture(folder, extra=["vsource src vcm dc 0 ac 1"]) as fixture:
    trimmed = trim_fixture(fixture)
    fitted = f0_of(fixture)
    data = fixture.table("v(lp)/v(vin)", "ac dec 40 100 100k")
    band_pass = fixture.table("v(bp)/v(vin)")

header = f"frequency re im; code {trimmed['code']}, f0 {fitted['f0_hz']:.1f} Hz, Q {fitted['q']:.4f}"
np.savetxt(folder / "response.txt", data[:, :3], header=header)
np.savetxt(folder / "bp_response.txt", band_pass[:, :3], header=header)
print(f"code = {trimmed['code']}")
print(f"f0_hz = {fitted['f0_hz']:.2f}")
print(f"q = {fitted['q']:.4f}")
