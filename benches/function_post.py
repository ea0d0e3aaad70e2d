"""Rejection of 32 kHz against 1 kHz, each tone's gain from vin to lp, over the last 2 ms."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.spectrum import tones  # noqa: E402

data = np.loadtxt(Path(os.environ.get("SIGNOFF_DIR", ".")) / "function.txt", ndmin=2)
if data.shape[1] != 4:
    sys.exit(f"function.txt has {data.shape[1]} columns, not 4")
time, output, source = data[:, 0], data[:, 1], data[:, 3]
out_1k, out_32k = tones(time, output, [1e3, 32e3], periods=2)
in_1k, in_32k = tones(time, source, [1e3, 32e3], periods=2)
gain_1k, gain_32k = abs(out_1k / in_1k), abs(out_32k / in_32k)
print(f"gain_1k_db = {20 * math.log10(gain_1k):.3f}")
print(f"gain_32k_db = {20 * math.log10(gain_32k):.3f}")
print(f"rejection_db = {20 * math.log10(gain_1k / gain_32k):.3f}")
