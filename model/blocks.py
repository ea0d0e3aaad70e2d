"""Model parameters from small-signal runs of the blocks, each on its own.

The core runs three times with one port driven at a time: Y by a voltage of 1,
X by a current of 1 drawn out of it, and Z by a voltage of 1 on the source that
holds it. Each run gives Vx and the current out of Z, so at each frequency

    Y run:  Vx = beta                  Iz = -alpha (gx + s Cx) beta
    X run:  Vx = -Zx                   Iz = -alpha (1 - (gx + s Cx) Zx)
    Z run:  Vx = -Kz                   Iz = -alpha (gx + s Cx) Vx - Yz

which we solve for beta, Zx, alpha, alpha (gx + s Cx) and Yz, and then fit with the
first-order forms of the conveyor model over the band that the filter uses.
"""

import math

import numpy as np

from model.bank import BITS, Bank, Capacitances
from model.conveyor import Conveyor, Flicker, ModelError

FIT_BAND_HZ = (1e3, 30e3)
LOW_BAND_HZ = (0.0, 300.0)


def _arrays(freqs, *values):
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or len(freqs) < 2 or np.any(~np.isfinite(freqs)) or np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise ModelError("frequencies must be positive, finite and rising, two or more")
    out = []
    for value in values:
        value = np.asarray(value, dtype=complex)
        if value.shape != freqs.shape or np.any(~np.isfinite(value)):
            raise ModelError(f"a run holds {value.shape} values against {freqs.shape} frequencies, or one that is not finite")
        out.append(value)
    return freqs, out


def _band(freqs, band, least=3):
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if inside.sum() < least:
        raise ModelError(f"fewer than {least} frequencies between {band[0]:g} and {band[1]:g} Hz")
    return inside


def conveyor_ports(freqs, y_run, x_run, z_run):
    """Per-frequency port figures from the three runs, each a pair (Vx, Iz)."""
    freqs, (vx_y, iz_y, vx_x, iz_x, vx_z, iz_z) = _arrays(freqs, *y_run, *x_run, *z_run)
    if np.any(vx_y == 0):
        raise ModelError("X does not follow Y at some frequency")
    copy = -iz_y / vx_y
    return {
        "beta": vx_y,
        "zx": -vx_x,
        "alpha": -iz_x - copy * vx_x,
        "copy": copy,
        "yz": -iz_z - copy * vx_z,
        "kz": -vx_z,
    }


def pole_fit(freqs, response, band=FIT_BAND_HZ):
    """Gain and pole (Hz) of g / (1 + s/wp), from 1/h = 1/g + s/(g wp) by least squares over the band."""
    freqs, (response,) = _arrays(freqs, response)
    inside = _band(freqs, band)
    inverse = 1 / response[inside]
    omega = 2 * math.pi * freqs[inside]
    a0 = float(np.mean(inverse.real))
    a1 = float(np.sum(inverse.imag * omega) / np.sum(omega ** 2))
    if not a0 > 0:
        raise ModelError(f"the fitted gain {1 / a0 if a0 else math.inf:g} is not positive")
    pole_hz = a0 / a1 / (2 * math.pi) if a1 > 0 else math.inf
    return 1 / a0, pole_hz


def series_fit(freqs, impedance, band=FIT_BAND_HZ):
    """R and L of R + sL, by least squares over the band."""
    freqs, (impedance,) = _arrays(freqs, impedance)
    inside = _band(freqs, band)
    omega = 2 * math.pi * freqs[inside]
    return float(np.mean(impedance[inside].real)), float(np.sum(impedance[inside].imag * omega) / np.sum(omega ** 2))


def conveyor_from_ports(freqs, ports, band=FIT_BAND_HZ, low_band=LOW_BAND_HZ):
    freqs = np.asarray(freqs, dtype=float)
    missing = {"beta", "zx", "alpha", "copy", "yz"} - set(ports)
    if missing:
        raise ModelError(f"the core's runs lack {sorted(missing)}")
    beta, beta_pole = pole_fit(freqs, ports["beta"], band)
    alpha, alpha_pole = pole_fit(freqs, ports["alpha"], band)
    rx, lx = series_fit(freqs, ports["zx"], band)
    inside = _band(freqs, band)
    s = 2j * math.pi * freqs[inside]
    copied = ports["copy"][inside] / ports["alpha"][inside]
    gx = float(np.mean(copied.real))
    cx = float(np.mean(copied.imag / s.imag))
    low = _band(freqs, low_band, least=1)
    conductance = float(np.mean(ports["yz"][low].real))
    rzo = 1 / conductance if conductance > 0 else math.inf
    cz = float(np.mean(ports["yz"][inside].imag / s.imag))
    return Conveyor(beta=beta, beta_pole_hz=beta_pole, alpha=alpha, alpha_pole_hz=alpha_pole,
                    rx=rx, lx=lx, gx=gx, cx=cx, rzo=rzo, cz=cz)


def flicker_fit(freqs, density):
    """White level (per Hz) and 1/f corner of a density given in units per rtHz, weighted by its own level."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.shape != density.shape or len(freqs) < 3 or np.any(~np.isfinite(density)) or np.any(density <= 0) or np.any(freqs <= 0):
        raise ModelError("a noise density needs three or more positive, finite values at positive frequencies")
    power = density ** 2
    rows = np.stack([np.ones_like(freqs), 1 / freqs], axis=1) / power[:, None]
    white, flicker = np.linalg.lstsq(rows, np.ones_like(freqs), rcond=None)[0]
    if not white > 0:
        raise ModelError(f"the fitted white level {white:g} is not positive")
    return Flicker(white=float(white), corner_hz=float(max(flicker, 0.0) / white))


def bank_from_codes(capacitances):
    """The bank from its capacitances at code 0 and at each single bit, as {code: Capacitances}."""
    needed = [0, *[1 << bit for bit in range(BITS)]]
    missing = [code for code in needed if code not in capacitances]
    if missing:
        raise ModelError(f"the bank's runs lack codes {missing}")
    fixed = capacitances[0]
    steps = [Capacitances(capacitances[1 << bit].main - fixed.main, capacitances[1 << bit].top - fixed.top,
                          capacitances[1 << bit].bottom - fixed.bottom) for bit in range(BITS)]
    return Bank(fixed=fixed, steps=steps)


def pi_section(frequency, y_near, y_across):
    """R and L of the series branch and the capacitance at the driven end of a resistor string.

    y_near is the current into the driven end and y_across the current into the far end, for a
    drive of 1 at the near end with the far end held: Y11 = ys + s Cend and Y21 = -ys.
    """
    if not (frequency > 0 and np.isfinite(y_near) and np.isfinite(y_across)):
        raise ModelError("a resistor run is missing or not finite")
    if not -complex(y_across).real > 0:
        raise ModelError(f"the string's conductance {-complex(y_across).real:g} S is not positive")
    series = -1 / complex(y_across)
    omega = 2 * math.pi * frequency
    return series.real, series.imag / omega, complex(y_near + y_across).imag / omega
