import math

import pytest

from model.trim import TARGET_HZ, TrimError, trim


def bank(fixed, step):
    """f0 of a bank whose capacitance is fixed + step * code, with f0 = 8 kHz at fixed + 27 step."""
    return lambda code: TARGET_HZ * (fixed + 27 * step) / (fixed + step * code)


def test_finds_the_code_of_a_linear_bank():
    code, measured = trim(bank(1.0, 0.0129))
    assert code == 27
    assert measured[27] == pytest.approx(TARGET_HZ)
    assert len(measured) == 4


def test_lands_on_the_slow_and_the_fast_side():
    fast = lambda code: 1.2 * bank(1.0, 0.0129)(code)
    slow = lambda code: 0.85 * bank(1.0, 0.0129)(code)
    fast_code, fast_measured = trim(fast)
    slow_code, slow_measured = trim(slow)
    assert fast_code > 40 and slow_code < 15
    assert abs(fast_measured[fast_code] / TARGET_HZ - 1) < 0.0065
    assert abs(slow_measured[slow_code] / TARGET_HZ - 1) < 0.0065


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_keeps_the_closer_of_code_and_neighbour(offset):
    # a bank that is 30 % of a step off the line between 16 and 48 near the target
    line = bank(1.0, 0.0129)
    def bent(code):
        return line(code) if code in (16, 48) else line(code + offset)
    code, measured = trim(bent)
    errors = {one: abs(value - TARGET_HZ) for one, value in measured.items() if one not in (16, 48)}
    assert code == min(errors, key=errors.get)
    assert abs(measured[code] / TARGET_HZ - 1) < 0.007


def test_clamps_at_the_ends_of_the_bank():
    code, measured = trim(lambda code: 0.5 * bank(1.0, 0.0129)(code))
    assert code == 0
    code, measured = trim(lambda code: 2.0 * bank(1.0, 0.0129)(code))
    assert code == 63


def test_a_bank_that_raises_f0_fails():
    with pytest.raises(TrimError):
        trim(lambda code: 6000 + 50 * code)


@pytest.mark.parametrize("bad", [math.nan, 0.0, -8000.0, None])
def test_a_missing_measurement_fails(bad):
    with pytest.raises(TrimError):
        trim(lambda code: bad if code == 48 else 8000.0)
