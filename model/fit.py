"""Biquad fit of a measured low-pass response.

The conveyor adds zeros (Cz, the copied X capacitance, alpha) and a lag to the
ideal biquad, so f0 and Q are never read off a phase crossing. We fit

    H(s) = (b0 + b1 s + b2 s^2) / ((1 + s/w0/Q + s^2/w0^2) (1 + s/p))

with a free second-order numerator and one real pole, and report the natural
frequency and Q of the complex pole pair.
"""

import math

import numpy as np

REFERENCE_HZ = 8000.0


class FitError(ValueError):
    pass


def _checked(freqs, response):
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != response.shape:
        raise FitError(f"frequencies and response differ in shape: {freqs.shape} and {response.shape}")
    unknowns = 6
    if len(freqs) * 2 < unknowns + 4:
        raise FitError(f"{len(freqs)} points are too few for {unknowns} unknowns")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(response))):
        raise FitError("the response holds a value that is not finite")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise FitError("frequencies must be positive and rising")
    if np.any(np.abs(response) == 0):
        raise FitError("the response is zero at some frequency")
    return freqs, response


def _powers(s, order):
    return np.stack([s ** k for k in range(order + 1)], axis=1)


def _linear_fit(s, response, iterations):
    """Sanathanan-Koerner: N - H D = H with D(0) = 1, each pass weighted by 1/|D| of the last."""
    numerator = _powers(s, 2)
    denominator = _powers(s, 2)[:, 1:]
    weight = np.ones(len(s))
    for _ in range(iterations):
        rows = np.hstack([numerator, -response[:, None] * denominator]) * weight[:, None]
        target = response * weight
        system = np.vstack([rows.real, rows.imag])
        rhs = np.concatenate([target.real, target.imag])
        scale = np.linalg.norm(system, axis=0)
        solution = np.linalg.lstsq(system / scale, rhs, rcond=None)[0] / scale
        b, a = solution[:3], np.concatenate([[1.0], solution[3:]])
        weight = 1 / np.abs(np.polyval(a[::-1], s))
    error = np.polyval(b[::-1], s) / np.polyval(a[::-1], s) / response - 1
    return b, a, float(np.sqrt(np.mean(np.abs(error) ** 2)))


def _with_lag(s, response, tau, iterations):
    return _linear_fit(s, response * (1 + s * tau), iterations)


def fit_biquad(freqs, response, reference_hz=REFERENCE_HZ, iterations=8):
    """f0 (Hz), Q, DC gain, the real pole (Hz) and the rms relative misfit of a low-pass response.

    The lag is found by a search on a log scale; for each trial lag the rest is a linear fit.
    Raises FitError on input that can't be fitted, and where the denominator has no stable pole pair.
    """
    freqs, response = _checked(freqs, response)
    s = 1j * freqs / reference_hz
    trials = np.concatenate([[0.0], 1 / np.geomspace(1.0, 1e4, 41)])
    misfits = [_with_lag(s, response, tau, iterations)[2] for tau in trials]
    best = int(np.argmin(misfits))
    tau = trials[best]
    if 0 < best:
        low, high = math.log(trials[min(best + 1, len(trials) - 1)]), math.log(trials[max(best - 1, 1)])
        golden = (math.sqrt(5) - 1) / 2
        for _ in range(60):
            left, right = high - golden * (high - low), low + golden * (high - low)
            if _with_lag(s, response, math.exp(left), iterations)[2] < _with_lag(s, response, math.exp(right), iterations)[2]:
                high = right
            else:
                low = left
        middle = math.exp((low + high) / 2)
        if _with_lag(s, response, middle, iterations)[2] < misfits[best]:
            tau = middle
    b, a, misfit = _with_lag(s, response, tau, iterations)
    roots = np.roots(a[::-1])
    if np.any(roots.real >= 0) or len(roots) != 2:
        raise FitError(f"the fitted denominator has no stable pole pair: {roots}")
    w0 = math.sqrt(abs(roots[0] * roots[1]))
    q = w0 / abs((roots[0] + roots[1]).real)
    return {
        "f0_hz": w0 * reference_hz,
        "q": q,
        "gain_dc": float(b[0]),
        "lag_hz": reference_hz / tau if tau else math.inf,
        "misfit": misfit,
    }


def band(f0_guess=REFERENCE_HZ, points=15):
    """The frequencies at which benches sample the response: 0.3 f0 to 3 f0, evenly on a log scale."""
    return np.geomspace(0.3 * f0_guess, 3 * f0_guess, points)
