"""Plots response.txt of the response bench as doc/response_tt.png."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

source, target = sys.argv[1], sys.argv[2]
header = open(source).readline().lstrip("# ").strip()
data = np.loadtxt(source)
frequency, response = data[:, 0], data[:, 1] + 1j * data[:, 2]
butterworth = 1 / (1 - (frequency / 8000) ** 2 + 1j * np.sqrt(2) * frequency / 8000)

figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
magnitude.semilogx(frequency, 20 * np.log10(abs(response)), label="macro, extracted core, tt")
magnitude.semilogx(frequency, 20 * np.log10(abs(butterworth)), "--", label="Butterworth, 8 kHz")
magnitude.set_ylabel("lp / vin (dB)")
magnitude.set_ylim(-50, 5)
magnitude.grid(True, which="both", alpha=0.3)
magnitude.legend(loc="lower left")
phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))))
phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(butterworth))), "--")
phase.set_ylabel("phase (degrees)")
phase.set_xlabel("frequency (Hz)")
phase.grid(True, which="both", alpha=0.3)
magnitude.set_title(header.split("; ", 1)[1], fontsize=9)
figure.text(0.01, 0.005, "made by make response (benches/response.py, doc/plot_response.py)", fontsize=7, color="gray")
figure.tight_layout()
figure.savefig(target)
