"""Plots the supply current against the output amplitude at 1 kHz from the idd_amplitude runs as doc/idd_amplitude.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.curve_data import read_idd_amplitude, read_limits, read_sweep  # noqa: E402

runs, target = Path(sys.argv[1]), sys.argv[2]
amplitudes = read_sweep("benches/curves.toml", "idd_amplitude", "lp_mvpp")
curves = read_idd_amplitude(runs / "idd_amplitude", amplitudes)
limit = read_limits("signoff/biquad.toml", ["idd_signal"])["idd_signal"]["max"]

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for corner, curve in curves.items():
    axes.plot(curve["lp_mvpp"], curve["idd_ua"], "o-", label=corner)
axes.axhline(limit, color="gray", linestyle="--", label=f"{limit:g} uA limit")
axes.set_xticks(amplitudes)
axes.set_xlabel("output amplitude at lp (mVpp)")
axes.set_ylabel("average supply current (uA)")
axes.grid(True, alpha=0.3)
axes.legend(loc="upper left", fontsize=8)
axes.set_title("1 kHz tone, average over 1 ms after settling, nominal code,\n"
               "each corner's supply and temperature, extracted core", fontsize=8)
figure.text(0.01, 0.005, "made by make curves (benches/idd_signal.sp, doc/plot_idd_amplitude.py)", fontsize=7,
            color="gray")
figure.tight_layout(rect=(0, 0.02, 1, 1))
figure.savefig(target)
