"""Tones and harmonic distortion of a sampled waveform."""

import math

import numpy as np


class SpectrumError(ValueError):
    pass


def window(time, value, frequency, periods, end=None):
    """The last whole periods of a waveform, resampled evenly at 64 points a period of the highest tone."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 16:
        raise SpectrumError(f"a waveform needs matching time and value arrays, not {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise SpectrumError("the waveform holds a value that is not finite, or time does not rise")
    end = time[-1] if end is None else end
    start = end - periods / frequency
    if start < time[0] - 1e-15:
        raise SpectrumError(f"the waveform starts at {time[0]:g} s, after the window's start at {start:g} s")
    return start, end


def tones(time, value, frequencies, periods, end=None, base=None):
    """Complex amplitudes (peak) of each frequency over the last `periods` periods of `base`.

    Every frequency must fit the window a whole number of times.
    """
    base = base or min(frequencies)
    start, end = window(time, value, base, periods, end)
    length = end - start
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise SpectrumError(f"{frequency:g} Hz does not fit {length:g} s a whole number of times")
    count = int(64 * max(frequencies) * length)
    grid = start + (np.arange(count) + 0.5) * length / count
    samples = np.interp(grid, time, value)
    return [2 * np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start))) for frequency in frequencies]


def thd_db(time, value, frequency, periods, harmonics=9):
    """Total harmonic distortion in dB: harmonics 2 to `harmonics` against the fundamental."""
    amplitudes = np.abs(tones(time, value, [frequency * k for k in range(1, harmonics + 1)], periods, base=frequency))
    if amplitudes[0] == 0:
        raise SpectrumError("the fundamental is zero")
    return 20 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])
