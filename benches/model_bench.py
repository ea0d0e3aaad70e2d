"""Model bench: the model's parameters from block runs, the model against the transistors, and the trim on the model.

Blocks run at 27 C and 1.3 V for the trim and at the corner's own supply and
temperature for the comparison. The transistors are the macro in its fixture,
with the same sample.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import Fixture, Session, SimulationError  # noqa: E402
from benches.trim import f0_of  # noqa: E402
from model.bank import BITS, Capacitances  # noqa: E402
from model.blocks import bank_from_codes, conveyor_from_ports, conveyor_ports, flicker_fit, pi_section  # noqa: E402
from model.conveyor import ConveyorNoise, ModelError  # noqa: E402
from model.filter import NOISE_BAND_HZ, Filter, Passives  # noqa: E402
from model.fit import band, fit_biquad  # noqa: E402
from model.trim import NOMINAL_CODE, TRIM_TEMP, TRIM_VDD, trim  # noqa: E402

NOISE_START, NOISE_STOP = (int(edge) for edge in NOISE_BAND_HZ)
COMPARED_CODES = (0, NOMINAL_CODE, 63)
SPOT_HZ = 8000.0
SOURCE_OHM = 10e3   # the fixture's source resistance
FIXTURE = Path(__file__).resolve().parent / "fixture.spice"


def spice_number(text):
    """A SPICE value such as 1p, 350f or 0, in SI units."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.strip().lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scales[suffix]
    return float(text)


def bp_load(fixture_text):
    """bp's load capacitor in the fixture, in farads."""
    found = re.findall(r"^cbp\s+bp\s+0\s+(\S+)\s*$", fixture_text, re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"the fixture holds {len(found)} load capacitors on bp, not one")
    return spice_number(found[0])


class Blocks(Session):
    """The core, one bank, the resistor strings and the wire loads, each held at the vcm level."""

    def __init__(self, folder):
        super().__init__(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         ["spice/biquad_lp.spice", "benches/model_blocks.spice"], [], log_name="blocks.log", title="blocks")

    def settle(self, vdd, temp):
        self.command(f"alter vdd dc={vdd}", f"option temp={temp}", "alter vref dc=0.55")
        level = self.value("vcm_level", "op", "let vcm_level = v(vcm)")
        if not 0.2 < level < vdd - 0.2:
            raise SimulationError(f"vcm sits at {level:.3f} V")
        self.command(f"alter vref dc={level}")
        return level

    def complex_of(self, expression):
        data = self.table(expression)
        return data[:, 0], data[:, 1] + 1j * data[:, 2]

    def core(self):
        runs = {}
        for name, source in (("y", "vy"), ("x", "ix"), ("z", "vz")):
            self.command(f"alter {source} acmag=1", f"ac dec 10 {NOISE_START / 10:g} 1meg", f"alter {source} acmag=0")
            freqs, vx = self.complex_of("v(x)")
            _, iz = self.complex_of("i(vz)")
            runs[name] = (vx, iz)
        ports = conveyor_ports(freqs, runs["y"], runs["x"], runs["z"])
        return conveyor_from_ports(freqs, ports), ports, freqs

    def density(self, output):
        self.command(f"noise v({output}) vy dec 10 {NOISE_START} {NOISE_STOP}", "setplot previous")
        data = self.table("onoise_spectrum")
        return data[:, 0], data[:, 1]

    def spot(self, name, expression):
        return self.value(name, f"let {name} = {expression}")

    def bank(self, vdd):
        omega = f"(2*pi*{SPOT_HZ:g})"
        capacitances = {}
        for code in (0, *[1 << bit for bit in range(BITS)], 2 ** BITS - 1):
            self.command(*[f"alter vbit{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(BITS)])
            self.command("alter vtop acmag=1", f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}", "alter vtop acmag=0")
            main = self.spot("c_main", f"imag(i(vbot))/{omega}")
            top = self.spot("c_top", f"imag(-i(vtop))/{omega}") - main
            self.command("alter vbot acmag=1", f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}", "alter vbot acmag=0")
            bottom = self.spot("c_bottom", f"imag(-i(vbot))/{omega}") - main
            capacitances[code] = Capacitances(main, top, bottom)
        self.command(*[f"alter vbit{bit} dc=0" for bit in range(BITS)])
        return capacitances

    def string(self, near, far):
        self.command(f"alter {near} acmag=1", f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}", f"alter {near} acmag=0")
        return pi_section(SPOT_HZ, complex(self.spot("y_re", f"real(-i({near}))"), self.spot("y_im", f"imag(-i({near}))")),
                          complex(self.spot("y_re", f"real(-i({far}))"), self.spot("y_im", f"imag(-i({far}))")))

    def wire(self, source):
        self.command(f"alter {source} acmag=1", f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}", f"alter {source} acmag=0")
        return self.spot("c_wire", f"imag(-i({source}))/(2*pi*{SPOT_HZ:g})")


def characterise(blocks, vdd, temp, load):
    """The model at one supply and temperature, from the block runs."""
    vcm_level = blocks.settle(vdd, temp)
    conveyor, ports, freqs = blocks.core()
    noise_freqs, x_noise = blocks.density("x")
    beta_at = np.interp(noise_freqs, freqs, np.abs(ports["beta"]))
    noise = ConveyorNoise(ea=flicker_fit(noise_freqs, x_noise / beta_at), z=flicker_fit(*blocks.density("zcurrent")))
    vcm_noise = flicker_fit(*blocks.density("vcm"))
    capacitances = blocks.bank(vdd)
    bank = bank_from_codes(capacitances)
    built = bank.at(2 ** BITS - 1)
    superposition = abs(built.main / capacitances[2 ** BITS - 1].main - 1)
    rx1, rx1_l, rx1_end = blocks.string("vrx1a", "vrx1b")
    rz, rz_l, rz_end = blocks.string("vrza", "vrzb")
    passives = Passives(rx1=rx1, rz=rz, rx1_l=rx1_l, rz_l=rz_l, rx1_end=rx1_end, rz_end=rz_end,
                        lp_wire=blocks.wire("vwlp"), z_wire=blocks.wire("vwz"), load=load,
                        bp_load=bp_load(FIXTURE.read_text()), source=SOURCE_OHM)
    model = Filter(conveyor=conveyor, bank=bank, passives=passives, noise=noise, vcm_noise=vcm_noise, temp=temp)
    return model, {"vcm_v": vcm_level, "bank_superposition_pct": superposition * 100}


def f0_error_pct(pairs):
    """The largest |model / transistors - 1| in percent, over (model, transistors) pairs of f0."""
    pairs = list(pairs)
    if not pairs or not all(math.isfinite(m) and math.isfinite(t) and t > 0 for m, t in pairs):
        raise ModelError(f"no f0 to compare, or one that is not finite: {pairs}")
    return max(abs(m / t - 1) for m, t in pairs) * 100


def model_f0(model, code):
    """The model's fitted f0 and Q at a code, on the 15 frequencies of the fixture's sweep."""
    freqs = band()
    return fit_biquad(freqs, model.at_code(code).response(freqs))


def bp_gain_db(model, code):
    """The model's gain from vin to bp at its own fitted f0."""
    f0 = model_f0(model, code)["f0_hz"]
    return 20 * math.log10(abs(model.at_code(code).response([f0], "bp")[0]))


def describe(model, extra):
    conveyor, noise = model.conveyor, model.noise
    return {
        "beta": conveyor.beta, "beta_pole_hz": conveyor.beta_pole_hz,
        "alpha": conveyor.alpha, "alpha_pole_hz": conveyor.alpha_pole_hz,
        "rx_ohm": conveyor.rx, "lx_h": conveyor.lx, "gx_ns": conveyor.gx * 1e9, "cx_pf": conveyor.cx * 1e12,
        "rzo_ohm": conveyor.rzo, "cz_pf": conveyor.cz * 1e12,
        "ea_white_nv": math.sqrt(noise.ea.white) * 1e9, "ea_corner_hz": noise.ea.corner_hz,
        "z_white_pa": math.sqrt(noise.z.white) * 1e12, "z_corner_hz": noise.z.corner_hz,
        "vcm_white_nv": math.sqrt(model.vcm_noise.white) * 1e9, "vcm_corner_hz": model.vcm_noise.corner_hz,
        "rx1_ohm": model.passives.rx1, "rz_ohm": model.passives.rz, "rx1_l_h": model.passives.rx1_l, "rz_l_h": model.passives.rz_l,
        "rx1_end_pf": model.passives.rx1_end * 1e12, "rz_end_pf": model.passives.rz_end * 1e12,
        "lp_wire_pf": model.passives.lp_wire * 1e12, "z_wire_pf": model.passives.z_wire * 1e12,
        "bp_load_pf": model.passives.bp_load * 1e12,
        "bank_fixed_pf": model.bank.fixed.main * 1e12, "bank_unit_pf": model.bank.steps[0].main * 1e12,
        "bank_top_pf": model.bank.fixed.top * 1e12, "bank_bottom_pf": model.bank.fixed.bottom * 1e12,
        **extra,
    }


def records():
    """The trim on the model alone, from block runs at 27 C and 1.3 V, for the long trim records."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    load = spice_number(os.environ.get("SIGNOFF_CLOAD", "1p"))
    with Blocks(folder / "blocks") as blocks:
        model, extra = characterise(blocks, TRIM_VDD, TRIM_TEMP, load)
    code, steps = trim(lambda code: model_f0(model, code)["f0_hz"])
    before, after = model_f0(model, NOMINAL_CODE), model_f0(model, code)
    (folder / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
        "trim": describe(model, extra), "code": code, "f0_before_hz": before["f0_hz"], "f0_after_hz": after["f0_hz"],
        "q_after": after["q"], "trim_steps": {str(key): value for key, value in steps.items()}}, indent=1))
    print(f"f0_before_hz = {before['f0_hz']:.2f}")
    print(f"code = {code}")
    print(f"f0_after_hz = {after['f0_hz']:.2f}")
    print(f"q_after = {after['q']:.4f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.3))
    temp = float(os.environ.get("SIGNOFF_TEMP", 27))
    load = spice_number(os.environ.get("SIGNOFF_CLOAD", "1p"))

    # blocks at the trim's conditions and at the corner's own
    with Blocks(folder / "blocks") as blocks:
        trim_model, trim_extra = characterise(blocks, TRIM_VDD, TRIM_TEMP, load)
        if (vdd, temp) == (TRIM_VDD, TRIM_TEMP):
            corner_model, corner_extra = trim_model, trim_extra
        else:
            corner_model, corner_extra = characterise(blocks, vdd, temp, load)

    # trim on the model
    code, steps = trim(lambda code: model_f0(trim_model, code)["f0_hz"])
    trimmed = corner_model.at_code(code)
    fitted = model_f0(corner_model, code)

    # the transistors at the same codes, then at the model's code
    errors = {}
    with Fixture(folder, extra=["vsource src vcm dc 0 ac 1"]) as fixture:
        fixture.set(vdd=vdd, temp=temp)
        for one in sorted({*COMPARED_CODES, code}):
            fixture.set(code=one)
            measured = f0_of(fixture)
            errors[one] = (model_f0(corner_model, one)["f0_hz"], measured["f0_hz"])
        fixture.set(code=code)
        transistors = f0_of(fixture)
        gain = fixture.gain_db(1000.0)
        bp_gain = fixture.gain_db(transistors["f0_hz"], "bp")
        noise = fixture.value("onoise_total", f"noise v(lp) vsource dec 20 {NOISE_START} {NOISE_STOP}")
    bp_model = bp_gain_db(corner_model, code)

    (folder / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"), "vdd": vdd, "temp": temp,
        "model": describe(corner_model, corner_extra), "trim": describe(trim_model, trim_extra),
        "code": code, "trim_steps": {str(key): value for key, value in steps.items()},
        "f0_model_transistors": {str(key): value for key, value in errors.items()},
        "q": [fitted["q"], transistors["q"]], "gain_1k_db": [20 * math.log10(abs(trimmed.response([1000.0])[0])), gain],
        "noise_uvrms": [trimmed.noise_vrms() * 1e6, noise * 1e6], "bp_gain_f0_db": [bp_model, bp_gain],
        "trim_f0_hz": transistors["f0_hz"]}, indent=1))

    for name, value in describe(corner_model, corner_extra).items():
        print(f"{name} = {value:.6g}")
    for one, (from_model, from_transistors) in errors.items():
        print(f"f0_code{one}_model_hz = {from_model:.2f}")
        print(f"f0_code{one}_transistors_hz = {from_transistors:.2f}")
    print(f"code = {code}")
    print(f"f0_model_hz = {fitted['f0_hz']:.2f}")
    print(f"q_model = {fitted['q']:.4f}")
    print(f"q_transistors = {transistors['q']:.4f}")
    print(f"gain_1k_model_db = {20 * math.log10(abs(trimmed.response([1000.0])[0])):.4f}")
    print(f"gain_1k_transistors_db = {gain:.4f}")
    print(f"bp_gain_f0_model_db = {bp_model:.4f}")
    print(f"bp_gain_f0_transistors_db = {bp_gain:.4f}")
    print(f"bp_gain_error_db = {abs(bp_model - bp_gain):.4f}")
    shares = trimmed.noise_shares()
    for name, value in shares.items():
        if name != "total":
            print(f"noise_{name}_uvrms = {value * 1e6:.3f}")
    print(f"noise_model_uvrms = {shares['total'] * 1e6:.3f}")
    print(f"noise_transistors_uvrms = {noise * 1e6:.3f}")
    print(f"f0_error_pct = {f0_error_pct(errors.values()):.3f}")
    print(f"trim_f0_hz = {transistors['f0_hz']:.2f}")
    print(f"dr_db = {trimmed.dynamic_range_db():.2f}")


if __name__ == "__main__":
    try:
        records() if sys.argv[1:] == ["--records"] else main()
    except (ModelError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
