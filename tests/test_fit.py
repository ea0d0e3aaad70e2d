import math

import numpy as np
import pytest

from model.biquad import Biquad
from model.fit import FitError, band, fit_biquad


def fitted(circuit, freqs=None):
    freqs = band() if freqs is None else freqs
    return fit_biquad(freqs, circuit.response(freqs))


def test_ideal_biquad():
    result = fitted(Biquad())
    assert result["f0_hz"] == pytest.approx(1 / (2 * math.pi * 20e-12 * math.sqrt(703e3 * 1.407e6)), rel=1e-3)
    assert result["q"] == pytest.approx(0.5 * math.sqrt(1.407e6 / 703e3), rel=1e-3)
    assert result["gain_dc"] == pytest.approx(1.0, abs=1e-3)


def test_z_capacitance_and_follower_lag():
    circuit = Biquad(cz=0.5e-12, follower_hz=100e3)
    f0, q = circuit.pole_pair()
    assert f0 < 0.98 * Biquad().pole_pair()[0]
    result = fitted(circuit)
    assert result["f0_hz"] == pytest.approx(f0, rel=1e-3)
    assert result["q"] == pytest.approx(q, rel=1e-3)
    assert result["lag_hz"] == pytest.approx(100e3, rel=0.02)


def test_x_capacitance_copied_to_z():
    circuit = Biquad(cx=0.5e-12)
    f0, q = circuit.pole_pair()
    assert f0 == pytest.approx(Biquad().pole_pair()[0], rel=1e-9)
    gain_at_3f0 = abs(circuit.response([3 * f0])[0]) / abs(Biquad().response([3 * f0])[0])
    assert gain_at_3f0 > 1.1
    result = fitted(circuit)
    assert result["f0_hz"] == pytest.approx(f0, rel=1e-3)
    assert result["q"] == pytest.approx(q, rel=1e-3)


def test_every_error_at_once():
    circuit = Biquad(cz=0.5e-12, cx=0.5e-12, alpha=0.98, beta=0.99, follower_hz=300e3, rzo=40e6, rx=5e3)
    f0, q = circuit.pole_pair()
    result = fitted(circuit)
    assert result["f0_hz"] == pytest.approx(f0, rel=1e-3)
    assert result["q"] == pytest.approx(q, rel=1e-3)
    assert result["gain_dc"] == pytest.approx(circuit.response([1e-3])[0].real, rel=1e-3)


def test_half_the_capacitance_doubles_f0():
    result = fitted(Biquad(c1=10e-12, c1z=10e-12))
    assert result["f0_hz"] == pytest.approx(2 * Biquad().pole_pair()[0], rel=1e-3)


@pytest.mark.parametrize("ratio", [1.0, 4.0])
def test_q_follows_the_resistor_ratio(ratio):
    result = fitted(Biquad(rz=703e3 * ratio, c1=20e-12 / math.sqrt(ratio / 2), c1z=20e-12 / math.sqrt(ratio / 2)))
    assert result["q"] == pytest.approx(0.5 * math.sqrt(ratio), rel=1e-3)


def test_inverted_response_keeps_its_sign():
    result = fitted(Biquad(beta=-1.0))
    assert result["gain_dc"] == pytest.approx(-1.0, abs=1e-3)
    assert result["f0_hz"] == pytest.approx(Biquad().pole_pair()[0], rel=1e-3)


def test_garbled_input_fails():
    freqs = band()
    good = Biquad().response(freqs)
    with pytest.raises(FitError):
        fit_biquad(freqs, np.where(np.arange(len(freqs)) == 4, np.nan, good))
    with pytest.raises(FitError):
        fit_biquad(freqs[:-1], good)
    with pytest.raises(FitError):
        fit_biquad(freqs[:4], good[:4])
    with pytest.raises(FitError):
        fit_biquad(freqs[::-1], good[::-1])
    with pytest.raises(FitError):
        fit_biquad(freqs, np.zeros(len(freqs)))
