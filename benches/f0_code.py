"""Fitted f0 and Q at every trim code, at 27 C and the corner's supply, written to f0_code.txt."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import Fixture  # noqa: E402
from benches.trim import f0_of  # noqa: E402
from model.trim import LAST_CODE, TRIM_TEMP  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR", "build/f0_code"))
rows = []
with Fixture(folder, extra=["vsource src vcm dc 0 ac 1"]) as fixture:
    fixture.set(temp=TRIM_TEMP)
    for code in range(LAST_CODE + 1):
        fixture.set(code=code)
        fitted = f0_of(fixture)
        rows.append((code, fitted["f0_hz"], fitted["q"]))

table = np.array(rows)
np.savetxt(folder / "f0_code.txt", table, fmt=["%d", "%.2f", "%.4f"],
           header=f"code f0_hz q; 27 C, vdd {fixture.vdd:g} V")

print(f"f0_code0_hz = {table[0, 1]:.2f}")
print(f"f0_code{LAST_CODE}_hz = {table[-1, 1]:.2f}")
