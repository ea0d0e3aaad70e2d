"""Output noise integrated from 100 Hz to 8 kHz at the trimmed code, from .noise."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import Fixture  # noqa: E402
from benches.trim import trim_fixture  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "build/noise"))
with Fixture(folder, extra=["vsource src vcm dc 0 ac 1"]) as fixture:
    trimmed = trim_fixture(fixture)
    # the integrated plot is current after the analysis, and the spectrum is the one before it
    total = fixture.value("onoise_total", "noise v(lp) vsource dec 20 100 8k")
    density = fixture.value("onoise_1k", "setplot previous", "let onoise_1k = onoise_spectrum[20]")
    spectrum = fixture.table("onoise_spectrum")
    if spectrum.shape[1] != 2:
        raise SystemExit(f"noise: the spectrum has {spectrum.shape[1]} columns, not frequency and density")

np.savetxt(folder / "noise_density.txt", spectrum[:, :2],
           header=f"frequency onoise_spectrum (V/rtHz); code {trimmed['code']}")

print(f"code = {trimmed['code']}")
print(f"vn_uvrms = {total * 1e6:.3f}")
print(f"vn_1k_nv = {density * 1e9:.2f}")
