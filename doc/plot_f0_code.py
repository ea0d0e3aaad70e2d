"""Plots the f0_code bench's f0_code.txt at tt, slow and fast as doc/f0_code.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.curve_data import CORNERS, read_f0_code, read_limits  # noqa: E402

runs, target = Path(sys.argv[1]), sys.argv[2]
curves = {corner: read_f0_code(runs / corner / "f0_code.txt") for corner in CORNERS}
band = read_limits("signoff/biquad.toml", ["f0_trimmed"])["f0_trimmed"]

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
axes.axhspan(band["min"] / 1e3, band["max"] / 1e3, color="tab:green", alpha=0.25,
             label=f"{band['min']:g} to {band['max']:g} Hz after trim")
for corner, curve in curves.items():
    axes.plot(curve["code"], curve["f0_hz"] / 1e3, ".-", markersize=3, label=corner)
axes.set_xlim(0, 63)
axes.set_xlabel("trim code")
axes.set_ylabel("fitted f0 (kHz)")
axes.grid(True, alpha=0.3)
axes.legend(loc="upper right", fontsize=8)
axes.set_title("27 C and each corner's supply, nominal sample, extracted core", fontsize=8)
figure.text(0.01, 0.005, "made by make curves (benches/f0_code.py, doc/plot_f0_code.py)", fontsize=7, color="gray")
figure.tight_layout(rect=(0, 0.02, 1, 1))
figure.savefig(target)
