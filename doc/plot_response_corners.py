"""Plots the response bench's lp or bp response at tt, slow and fast (doc/response_corners.png, doc/bp_response_corners.png)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.curve_data import CORNERS, read_response  # noqa: E402

runs, target = Path(sys.argv[1]), sys.argv[2]
output = sys.argv[3] if len(sys.argv) > 3 else "lp"
if output not in ("lp", "bp"):
    sys.exit(f"the output is lp or bp, not {output!r}")
name = "response.txt" if output == "lp" else "bp_response.txt"
curves = {corner: read_response(runs / corner / name) for corner in CORNERS}

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for corner, curve in curves.items():
    axes.semilogx(curve["frequency"], 20 * np.log10(abs(curve["response"])),
                  label=f"{corner}: code {curve['code']}, f0 {curve['f0_hz']:.0f} Hz, Q {curve['q']:.3f}")
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel(f"{output} / vin (dB)")
axes.set_ylim(-50, 5)
axes.grid(True, which="both", alpha=0.3)
axes.legend(loc="lower left", fontsize=8)
axes.set_title("trimmed at 27 C and 1.3 V, shown at each corner's supply and temperature, extracted core",
               fontsize=8)
figure.text(0.01, 0.005, "made by make curves (benches/response.py, doc/plot_response_corners.py)",
            fontsize=7, color="gray")
figure.tight_layout(rect=(0, 0.02, 1, 1))
figure.savefig(target)
