"""Fitted f0 at codes 0, 1 and 63: the first step of the bank and its span."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import Fixture  # noqa: E402
from benches.trim import f0_of  # noqa: E402

with Fixture(os.environ.get("SIGNOFF_DIR", "build/bank"), extra=["vsource src vcm dc 0 ac 1"]) as fixture:
    f0 = {}
    for code in (0, 1, 63):
        fixture.set(code=code)
        f0[code] = f0_of(fixture)["f0_hz"]

for code, value in f0.items():
    print(f"f0_code{code}_hz = {value:.2f}")
print(f"step_max_pct = {(f0[0] / f0[1] - 1) * 100:.3f}")
print(f"span_ratio = {f0[0] / f0[63]:.4f}")
