"""Plots the noise bench's noise_density.txt at tt, slow and fast as doc/noise_density.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.curve_data import CORNERS, read_noise_density  # noqa: E402

runs, target = Path(sys.argv[1]), sys.argv[2]
curves = {corner: read_noise_density(runs / corner / "noise_density.txt") for corner in CORNERS}

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for corner, curve in curves.items():
    axes.loglog(curve["frequency"], curve["density"] * 1e9, label=f"{corner}, code {curve['code']}")
axes.set_xlim(100, 8000)
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("output noise at lp (nV/rtHz)")
axes.grid(True, which="both", alpha=0.3)
axes.legend(loc="upper right", fontsize=8)
axes.set_title(".noise at the trimmed code, each corner's supply and temperature, extracted core", fontsize=8)
figure.text(0.01, 0.005, "made by make curves (benches/noise.py, doc/plot_noise_density.py)",
            fontsize=7, color="gray")
figure.tight_layout(rect=(0, 0.02, 1, 1))
figure.savefig(target)
