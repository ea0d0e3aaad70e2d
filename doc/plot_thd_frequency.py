"""Plots THD against the tone frequency from the THD benches' runs as doc/thd_frequency.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.curve_data import CORNERS, read_figures, read_limits  # noqa: E402

# bench of benches/curves.toml and signoff/biquad.toml, and its tone in Hz
TONES = {"thd250": 250, "thd500": 500, "thd": 1000, "thd2k": 2000, "thd3k": 3000, "thd4k": 4000, "thd6k": 6000,
         "thd8k": 8000}
BAND_PASS = "thd_bp"

runs, target = Path(sys.argv[1]), sys.argv[2]
limit = read_limits("signoff/biquad.toml", ["thd"])["thd"]["max"]

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
for index, corner in enumerate(CORNERS):
    color = f"C{index}"
    points = [(tone, read_figures(runs / bench / corner / "command.log", ["thd_db"])["thd_db"])
              for bench, tone in TONES.items()]
    axes.semilogx(*zip(*points), "o-", color=color, label=f"lp, {corner}")
    band_pass = read_figures(runs / BAND_PASS / corner / "command.log", ["tone_hz", "thd_db"])
    axes.semilogx(band_pass["tone_hz"], band_pass["thd_db"], "*", color=color, markersize=11,
                  markeredgecolor="black", markeredgewidth=0.5, label=f"bp at f0, {corner}")
axes.axhline(limit, color="gray", linestyle="--", label=f"{limit:g} dB limit")
axes.set_xticks(list(TONES.values()), [f"{tone:g}" if tone < 1000 else f"{tone / 1000:g}k" for tone in TONES.values()])
axes.minorticks_off()
axes.set_xlabel("tone frequency (Hz)")
axes.set_ylabel("THD (dB)")
axes.grid(True, alpha=0.3)
axes.legend(loc="upper left", fontsize=7, ncol=2)
axes.set_title("400 mVpp at lp, and at bp with the tone at its trimmed f0, worst of vin at vcm +/- 50 mV,\n"
               "trimmed code, extracted core", fontsize=8)
figure.text(0.01, 0.005, "made by make curves (benches/thd.py, doc/plot_thd_frequency.py)", fontsize=7, color="gray")
figure.tight_layout(rect=(0, 0.02, 1, 1))
figure.savefig(target)
