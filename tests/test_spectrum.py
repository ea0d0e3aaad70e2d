import math

import numpy as np
import pytest

from model.spectrum import SpectrumError, thd_db, tones


def uneven_time(stop, points=40000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)


def test_two_tones_and_their_ratio():
    time = uneven_time(3e-3)
    value = 0.6 + 0.15 * np.sin(2 * math.pi * 1e3 * time) + 0.004 * np.sin(2 * math.pi * 32e3 * time + 0.5)
    low, high = tones(time, value, [1e3, 32e3], periods=2)
    assert abs(low) == pytest.approx(0.15, rel=1e-3)
    assert abs(high) == pytest.approx(0.004, rel=1e-2)
    assert 20 * math.log10(abs(high) / abs(low)) == pytest.approx(20 * math.log10(0.004 / 0.15), abs=0.05)


def test_known_distortion():
    time = uneven_time(4e-3, 80000)
    phase = 2 * math.pi * 1e3 * time
    value = 0.2 * np.sin(phase) + 0.002 * np.sin(2 * phase) + 0.001 * np.cos(3 * phase)
    expected = 20 * math.log10(math.hypot(0.002, 0.001) / 0.2)
    assert thd_db(time, value, 1e3, periods=4) == pytest.approx(expected, abs=0.1)


def test_more_distortion_reads_higher():
    time = uneven_time(4e-3, 80000)
    phase = 2 * math.pi * 1e3 * time
    clean = thd_db(time, 0.2 * np.sin(phase) + 0.001 * np.sin(2 * phase), 1e3, periods=4)
    dirty = thd_db(time, 0.2 * np.sin(phase) + 0.004 * np.sin(2 * phase), 1e3, periods=4)
    assert dirty - clean == pytest.approx(20 * math.log10(4), abs=0.1)


def test_bad_waveforms_fail():
    time = uneven_time(4e-3)
    value = np.sin(2 * math.pi * 1e3 * time)
    with pytest.raises(SpectrumError):
        thd_db(time, value, 1e3, periods=5)
    with pytest.raises(SpectrumError):
        thd_db(time[:-1], value, 1e3, periods=2)
    with pytest.raises(SpectrumError):
        thd_db(time, np.where(time > 2e-3, np.nan, value), 1e3, periods=2)
    with pytest.raises(SpectrumError):
        tones(time, value, [1e3, 1.5e3], periods=1)
    with pytest.raises(SpectrumError):
        thd_db(time, 0 * value, 1e3, periods=2)


def test_distortion_of_a_band_pass_tone_on_a_coarse_grid():
    # the bp bench's tone is the trimmed f0 rounded to 1 Hz, sampled near 1 us as in its transient
    frequency = 8010.0
    time = uneven_time(2e-3 + 4 / frequency, 2500, seed=5)
    phase = 2 * math.pi * frequency * time
    value = 0.52 + 0.2 * np.sin(phase) + 0.0056 * np.sin(2 * phase + 1.0) + 0.0006 * np.sin(3 * phase)
    expected = 20 * math.log10(math.hypot(0.0056, 0.0006) / 0.2)
    assert thd_db(time, value, frequency, periods=4) == pytest.approx(expected, abs=0.2)
