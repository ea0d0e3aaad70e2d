"""Plots the per-sample gain at 1 kHz and THD of a sign-off run's values.csv as doc/mismatch_spread.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.curve_data import CORNERS, read_limits, read_samples  # noqa: E402

ROWS = {"gain_1k_mismatch": "gain at 1 kHz", "thd_mismatch": "THD, 400 mVpp at 1 kHz"}

source, target = sys.argv[1], sys.argv[2]
samples, units = read_samples(source, list(ROWS))
limits = read_limits("signoff/biquad.toml", list(ROWS))

figure, panels = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
for axes, (row, title) in zip(panels, ROWS.items()):
    for place, corner in enumerate(CORNERS):
        values = samples[row][corner]
        offsets = [place + 0.5 * (index / max(len(values) - 1, 1) - 0.5) for index in range(len(values))]
        axes.plot(offsets, values, "o", markersize=4)
    for bound in ("min", "max"):
        if limits[row][bound] is not None:
            axes.axhline(limits[row][bound], color="gray", linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.set_ylabel(f"{title} ({units[row]})")
    axes.set_title(f"{row}, {max(len(values) for values in samples[row].values())} samples a corner", fontsize=8)
    axes.grid(True, axis="y", alpha=0.3)
figure.suptitle("mismatch samples at the trimmed code against the limits (dashed), extracted core", fontsize=8)
figure.text(0.01, 0.005, "from spec/values.csv of signoff run signoff/biquad.toml, by doc/plot_mismatch_spread.py",
            fontsize=7, color="gray")
figure.tight_layout(rect=(0, 0.02, 1, 0.96))
figure.savefig(target)
