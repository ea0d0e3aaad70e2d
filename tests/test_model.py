import dataclasses
import math

import numpy as np
import pytest

from benches.model_bench import bp_load, f0_error_pct, spice_number
from model.bank import Bank, Capacitances
from model.biquad import Biquad
from model.blocks import bank_from_codes, conveyor_from_ports, conveyor_ports, flicker_fit, pi_section, pole_fit
from model.conveyor import Conveyor, ConveyorNoise, Flicker, ModelError
from model.filter import BOLTZMANN, Filter, Passives
from model.fit import band, fit_biquad

C = 20e-12
RX1, RZ = 703e3, 1.407e6


def plain_bank(at_27=C, unit=0.26e-12):
    """A bank with no junctions whose capacitance is at_27 at code 27."""
    return Bank(fixed=Capacitances(at_27 - 27 * unit, 0.0, 0.0),
                steps=[Capacitances(unit * 2 ** bit, 0.0, 0.0) for bit in range(6)])


def plain_filter(conveyor=None, **passives):
    values = {"rx1": RX1, "rz": RZ, "load": 0.0, **passives}
    return Filter(conveyor=conveyor or Conveyor(), bank=plain_bank(), passives=Passives(**values))


def fitted(circuit):
    freqs = band()
    return fit_biquad(freqs, circuit.response(freqs))


# response against the closed-form biquad

def test_ideal_conveyor_gives_the_textbook_biquad():
    result = fitted(plain_filter())
    assert result["f0_hz"] == pytest.approx(1 / (2 * math.pi * C * math.sqrt(RX1 * RZ)), rel=1e-3)
    assert result["q"] == pytest.approx(0.5 * math.sqrt(RZ / RX1), rel=1e-3)
    assert result["gain_dc"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("errors", [
    {"alpha": 0.95}, {"alpha": 1.05}, {"cz": 0.5e-12}, {"rzo": 30e6}, {"rx": 20e3}, {"cx": 0.5e-12},
])
def test_each_conveyor_error_moves_f0_and_q_as_the_closed_form(errors):
    f0, q = Biquad(**errors).pole_pair()
    result = fitted(plain_filter(Conveyor(**errors)))
    assert result["f0_hz"] == pytest.approx(f0, rel=2e-3)
    assert result["q"] == pytest.approx(q, rel=2e-3)


def test_current_gain_below_one_lowers_q():
    low, high = fitted(plain_filter(Conveyor(alpha=0.95))), fitted(plain_filter(Conveyor(alpha=1.05)))
    nominal = 0.5 * math.sqrt(RZ / RX1)
    assert low["q"] == pytest.approx(nominal * 0.95, rel=0.01)
    assert high["q"] == pytest.approx(nominal * 1.05, rel=0.01)


def test_voltage_gain_and_its_pole():
    circuit = plain_filter(Conveyor(beta=0.98, beta_pole_hz=100e3))
    result = fitted(circuit)
    assert result["gain_dc"] == pytest.approx(0.98, rel=1e-3)
    assert result["lag_hz"] == pytest.approx(100e3, rel=0.02)


def test_series_inductance_of_the_x_port_raises_q():
    plain, inductive = fitted(plain_filter()), fitted(plain_filter(Conveyor(lx=1.0)))
    # Zx = j w L adds to Rx1; at f0 that is about 7 % of Rx1, and Q rises by about half of it
    assert 1.02 < inductive["q"] / plain["q"] < 1.06


def test_distributed_rz_raises_f0_by_its_inductance():
    line_capacitance = 0.9e-12
    plain = fitted(plain_filter())
    line = fitted(plain_filter(rz_l=RZ ** 2 * line_capacitance / 6))
    assert line["f0_hz"] / plain["f0_hz"] == pytest.approx(1.0075, abs=0.002)


def test_f0_follows_the_bank():
    circuit = plain_filter()
    low, high = fitted(circuit.at_code(0)), fitted(circuit.at_code(63))
    expected = (C + 36 * 0.26e-12) / (C - 27 * 0.26e-12)
    assert low["f0_hz"] / high["f0_hz"] == pytest.approx(expected, rel=1e-3)


# noise

def test_shunts_land_where_the_banks_face_them():
    # C1 faces its top plate to vss, so a top shunt loads lp once (C1z's) and a bottom shunt
    # loads lp (C1's) and Z (C1z's)
    shunt = 0.5e-12
    freqs = np.array([2e3, 8e3, 20e3])

    def with_shunts(top, bottom, **passives):
        bank = dataclasses.replace(plain_bank(), fixed=Capacitances(plain_bank().fixed.main, top, bottom))
        values = {"rx1": RX1, "rz": RZ, "load": 0.0, **passives}
        return Filter(conveyor=Conveyor(), bank=bank, passives=Passives(**values))

    for output in ("lp", "bp"):
        assert np.allclose(with_shunts(shunt, 0.0).response(freqs, output),
                           with_shunts(0.0, 0.0, lp_wire=shunt).response(freqs, output), rtol=1e-9)
        assert np.allclose(with_shunts(0.0, shunt).response(freqs, output),
                           with_shunts(0.0, 0.0, lp_wire=shunt, z_wire=shunt).response(freqs, output), rtol=1e-9)
        assert not np.allclose(with_shunts(0.0, shunt).response(freqs, output),
                               with_shunts(0.0, 0.0, lp_wire=shunt).response(freqs, output), rtol=1e-6)


def test_low_frequency_noise_of_each_source():
    noise = ConveyorNoise(ea=Flicker(white=(50e-9) ** 2, corner_hz=1000.0), z=Flicker(white=(1e-12) ** 2))
    circuit = Filter(Conveyor(beta=0.9), plain_bank(), Passives(rx1=RX1, rz=RZ, source=10e3), noise=noise, temp=27.0)
    _, each = circuit.noise_density([10.0])
    kt4 = 4 * BOLTZMANN * 300.15
    assert each["rx1"][0] == pytest.approx(math.sqrt(kt4 * RX1), rel=0.01)
    assert each["ea"][0] == pytest.approx(0.9 * 50e-9 * math.sqrt(1 + 100), rel=0.01)
    assert each["source"][0] == pytest.approx(0.9 * math.sqrt(kt4 * 10e3), rel=0.01)


def test_integrated_noise_of_a_wide_filter():
    white, corner = (40e-9) ** 2, 2000.0
    wide = Bank(fixed=Capacitances(1e-15, 0.0, 0.0), steps=[Capacitances(1e-18, 0.0, 0.0)] * 6)
    circuit = Filter(Conveyor(), wide, Passives(rx1=RX1, rz=RZ, load=0.0, source=0.0),
                     noise=ConveyorNoise(ea=Flicker(white=white, corner_hz=corner)), temp=27.0, code=0)
    kt4 = 4 * BOLTZMANN * 300.15
    expected = math.sqrt((white + kt4 * RX1) * 7900 + white * corner * math.log(80))
    assert circuit.noise_vrms() == pytest.approx(expected, rel=0.01)


def test_shares_add_up_to_the_total():
    noise = ConveyorNoise(ea=Flicker(white=(60e-9) ** 2, corner_hz=5000.0), z=Flicker(white=(0.7e-12) ** 2))
    circuit = Filter(Conveyor(), plain_bank(), Passives(rx1=RX1, rz=RZ), noise=noise, vcm_noise=Flicker(white=(200e-9) ** 2))
    shares = circuit.noise_shares()
    assert math.sqrt(sum(value ** 2 for name, value in shares.items() if name != "total")) == pytest.approx(shares["total"], rel=1e-9)
    assert shares["ea"] > shares["rz"] > 0


def test_dynamic_range_of_a_known_noise(monkeypatch):
    # 141.4 mVrms over 35.36 uVrms is 4000
    monkeypatch.setattr(Filter, "noise_vrms", lambda self: 35.355e-6)
    assert plain_filter().dynamic_range_db() == pytest.approx(72.04, abs=0.01)


# parameters that are missing or garbled

@pytest.mark.parametrize("fields", [
    {"alpha": math.nan}, {"beta": -1.0}, {"alpha": "1"}, {"beta_pole_hz": 0.0}, {"rzo": -5e6}, {"cz": -1e-13},
    {"lx": math.inf},
])
def test_a_garbled_conveyor_parameter_fails(fields):
    with pytest.raises(ModelError):
        Conveyor(**fields)


@pytest.mark.parametrize("fields", [{"rx1": 0.0}, {"rz": math.nan}, {"load": -1e-12}, {"rx1_l": -1.0}])
def test_a_garbled_passive_fails(fields):
    with pytest.raises(ModelError):
        Passives(**{"rx1": RX1, "rz": RZ, **fields})


def test_a_bank_needs_six_parts_and_a_code_in_range():
    with pytest.raises(ModelError):
        Bank(fixed=Capacitances(14e-12, 0, 0), steps=[Capacitances(0.18e-12, 0, 0)] * 5)
    with pytest.raises(ModelError):
        plain_bank().at(64)
    with pytest.raises(ModelError):
        Capacitances(math.nan, 0, 0)


def test_frequencies_must_be_positive():
    with pytest.raises(ModelError):
        plain_filter().response([0.0, 1000.0])


def test_negative_noise_fails():
    with pytest.raises(ModelError):
        Flicker(white=-1e-15)


# parameters from block runs

def synthetic_runs(conveyor, freqs, kz=1e-4):
    s = 2j * math.pi * np.asarray(freqs)
    beta, alpha, zx, yz = conveyor.beta_of(s), conveyor.alpha_of(s), conveyor.zx_of(s), conveyor.yz_of(s)
    copy = alpha * (conveyor.gx + s * conveyor.cx)
    y_run = (beta, -copy * beta)
    x_run = (-zx, -alpha - copy * -zx)
    z_run = (np.full(len(s), -kz, dtype=complex), -copy * -kz - yz)
    return y_run, x_run, z_run


KNOWN = Conveyor(beta=1.002, beta_pole_hz=2e6, alpha=1.01, alpha_pole_hz=400e3, rx=4e3, lx=0.7,
                 gx=40e-9, cx=0.28e-12, rzo=33e6, cz=0.05e-12)


def test_conveyor_parameters_are_recovered():
    freqs = np.geomspace(100, 1e6, 41)
    found = conveyor_from_ports(freqs, conveyor_ports(freqs, *synthetic_runs(KNOWN, freqs)))
    for name in ("beta", "beta_pole_hz", "alpha", "alpha_pole_hz", "rx", "lx", "gx", "cx", "rzo", "cz"):
        assert getattr(found, name) == pytest.approx(getattr(KNOWN, name), rel=0.01), name


def test_a_swapped_z_current_fails():
    freqs = np.geomspace(100, 1e6, 41)
    y_run, x_run, z_run = synthetic_runs(KNOWN, freqs)
    swapped = [(vx, -iz) for vx, iz in (y_run, x_run, z_run)]
    with pytest.raises(ModelError):
        conveyor_from_ports(freqs, conveyor_ports(freqs, *swapped))


def test_a_garbled_core_run_fails():
    freqs = np.geomspace(100, 1e6, 41)
    y_run, x_run, z_run = synthetic_runs(KNOWN, freqs)
    broken = (y_run[0].copy(), y_run[1])
    broken[0][5] = np.nan
    with pytest.raises(ModelError):
        conveyor_ports(freqs, broken, x_run, z_run)
    with pytest.raises(ModelError):
        conveyor_ports(freqs[:-1], y_run, x_run, z_run)
    ports = conveyor_ports(freqs, y_run, x_run, z_run)
    del ports["alpha"]
    with pytest.raises(ModelError):
        conveyor_from_ports(freqs, ports)


def test_pole_fit_of_a_known_lag():
    freqs = np.geomspace(1e3, 30e3, 12)
    gain, pole = pole_fit(freqs, 0.5 / (1 + 1j * freqs / 50e3))
    assert gain == pytest.approx(0.5, rel=1e-6)
    assert pole == pytest.approx(50e3, rel=1e-6)


def test_flicker_fit_and_its_failures():
    freqs = np.geomspace(100, 8000, 20)
    found = flicker_fit(freqs, np.sqrt(4e-15 * (1 + 1500 / freqs)))
    assert found.white == pytest.approx(4e-15, rel=1e-3)
    assert found.corner_hz == pytest.approx(1500, rel=1e-3)
    with pytest.raises(ModelError):
        flicker_fit(freqs, -np.ones(20))
    with pytest.raises(ModelError):
        flicker_fit(freqs[:5], np.ones(6))


def test_pi_section_of_a_uniform_line():
    resistance, capacitance, frequency = 1.4e6, 0.9e-12, 8000.0
    theta = np.sqrt(2j * math.pi * frequency * resistance * capacitance)
    y_near = theta / np.tanh(theta) / resistance
    y_across = -theta / np.sinh(theta) / resistance
    r, l, end = pi_section(frequency, y_near, y_across)
    assert r == pytest.approx(resistance, rel=1e-3)
    assert l == pytest.approx(resistance ** 2 * capacitance / 6, rel=0.01)
    assert end == pytest.approx(capacitance / 2, rel=0.01)
    with pytest.raises(ModelError):
        pi_section(frequency, y_near, -y_across)
    with pytest.raises(ModelError):
        pi_section(frequency, math.nan, y_across)


def test_bank_from_its_single_bits():
    parts = {0: Capacitances(14e-12, 40e-15, 40e-15)}
    for bit in range(6):
        parts[1 << bit] = Capacitances(14e-12 + 0.18e-12 * 2 ** bit, 40e-15 + 1e-15 * bit, 40e-15 + 2e-15 * bit)
    bank = bank_from_codes(parts)
    assert bank.at(5).main == pytest.approx(14e-12 + 5 * 0.18e-12)
    assert bank.at(5).bottom == pytest.approx(40e-15 + 2e-15 * 2)
    del parts[8]
    with pytest.raises(ModelError):
        bank_from_codes(parts)


# bench helpers

def test_f0_error_is_the_largest_magnitude_in_either_order():
    assert f0_error_pct([(101.0, 100.0), (97.0, 100.0)]) == pytest.approx(3.0)
    assert f0_error_pct([(97.0, 100.0), (101.0, 100.0)]) == pytest.approx(3.0)
    assert f0_error_pct([(103.0, 100.0)]) == pytest.approx(3.0)
    with pytest.raises(ModelError):
        f0_error_pct([])
    with pytest.raises(ModelError):
        f0_error_pct([(math.nan, 100.0)])


@pytest.mark.parametrize("text, value", [("1p", 1e-12), ("350f", 350e-15), ("0", 0.0), ("1meg", 1e6), ("2.2k", 2.2e3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_a_garbled_spice_number_fails():
    with pytest.raises(ValueError):
        spice_number("pf")


# the band-pass output at Z

def bp_at_f0(circuit):
    f0 = fitted(circuit)["f0_hz"]
    return circuit.response([f0], "bp")[0]


def test_ideal_band_pass_is_inverting_and_unity_at_f0():
    gain = bp_at_f0(plain_filter())
    assert abs(gain) == pytest.approx(1.0, abs=2e-3)
    assert gain.real < 0


@pytest.mark.parametrize("alpha", [0.97, 1.03])
def test_current_gain_weighs_three_times_on_the_band_pass(alpha):
    error = 1 - alpha
    gain = abs(bp_at_f0(plain_filter(Conveyor(alpha=alpha))))
    assert gain == pytest.approx((1 - 2 * error) / (1 + error), rel=2e-3)


def test_voltage_gain_passes_to_the_band_pass_one_for_one():
    assert abs(bp_at_f0(plain_filter(Conveyor(beta=0.95)))) == pytest.approx(0.95, rel=2e-3)


def test_load_on_bp_lowers_f0_and_the_band_pass_gain_by_its_share():
    plain = plain_filter()
    loaded = plain_filter(bp_load=0.4e-12)
    # Cz/C is 2 %, so f0 and the gain at f0 fall by about 2 %
    assert fitted(loaded)["f0_hz"] / fitted(plain)["f0_hz"] == pytest.approx(0.98, abs=0.004)
    assert abs(bp_at_f0(loaded)) / abs(bp_at_f0(plain)) == pytest.approx(0.98, abs=0.004)


def test_unknown_output_fails():
    with pytest.raises(ModelError):
        plain_filter().response([1000.0], "hp")


def test_bp_noise_holds_the_whole_of_rz_below_f0():
    # a Z noise current reaches bp through all of Rz at low frequency, and lp only as a band-pass
    circuit = dataclasses.replace(plain_filter(), noise=ConveyorNoise(z=Flicker(white=(0.66e-12) ** 2)))
    density_bp = circuit.noise_density([200.0], "bp")[1]["z"][0]
    density_lp = circuit.noise_density([200.0], "lp")[1]["z"][0]
    assert density_bp == pytest.approx(0.66e-12 * RZ, rel=0.03)
    assert density_lp < density_bp / 5


def test_bp_load_read_from_the_fixture():
    assert bp_load("cload lp 0 {cload}\ncbp bp 0 0.2p\n") == pytest.approx(0.2e-12)
    with pytest.raises(ModelError):
        bp_load("cload lp 0 {cload}\n")
    with pytest.raises(ModelError):
        bp_load("cbp bp 0 0.2p\ncbp bp 0 0.3p\n")
