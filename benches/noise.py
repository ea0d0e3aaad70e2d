"""Output noise integrated from 100 Hz to 8 kHz at the trimmed code, from .noise, at lp or bp."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.spice import Fixture  # noqa: E402
from benches.trim import trim_fixture  # noqa: E402

OUTPUTS = ("lp", "bp")

# instance paths inside the macro, and the share each one goes to
BLOCKS = (("xdut.xcore", "core"), ("xdut.xbias", "bias_gen"), ("xdut.xref", "inv_bias"), ("xdut.xrx1", "rx1"),
          ("xdut.xrz", "rz"), ("xdut.xc1z", "banks"), ("xdut.xc1", "banks"), ("rsource", "source"))
SHARE = re.compile(r"^\s*onoise_total_(\S+)\s*=\s*(\S+)\s*$", re.I)
TOTAL = re.compile(r"^\s*onoise_total\s*=\s*(\S+)\s*$", re.I)


def device_totals(lines):
    """Each device's integrated output noise from 'print all' of the integrated plot with noisedetail set,
    and the total. A device's own generators are printed as its name plus a suffix and are dropped."""
    values, total = {}, None
    for line in lines:
        match = TOTAL.match(line)
        if match:
            total = float(match[1])
            continue
        match = SHARE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    if total is None or not values:
        raise ValueError("no integrated noise per device was printed")
    devices = {name: value for name, value in values.items()
               if not any(name.startswith(other + "_") for other in values if other != name)}
    return devices, total


def block_shares(devices, total):
    """Integrated noise of each block in Vrms, adding each block's devices in power. ngspice itemises
    resistors but not the BSIM4 transistors, so whatever the itemised devices leave of the total is
    given as the share "rest", by difference."""
    power = {}
    for name, value in devices.items():
        path = name.split(".", 1)[1] if "." in name else name
        block = next((share for prefix, share in BLOCKS if path == prefix or path.startswith(prefix + ".")), "other")
        power[block] = power.get(block, 0.0) + value ** 2
    listed = sum(power.values())
    if listed > total ** 2 * 1.0001:
        raise ValueError(f"the devices add to {math.sqrt(listed):.4g} V, more than the total {total:.4g} V")
    shares = {block: math.sqrt(value) for block, value in sorted(power.items())}
    shares["rest"] = math.sqrt(max(total ** 2 - listed, 0.0))
    return shares


def output_node(arguments):
    """The output named on the command line, lp when none is."""
    if len(arguments) > 1:
        raise ValueError(f"one output node at most, got {' '.join(arguments)}")
    node = arguments[0] if arguments else "lp"
    if node not in OUTPUTS:
        raise ValueError(f"the output is lp or bp, not {node!r}")
    return node


def main():
    try:
        node = output_node(sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"noise: {error}")

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/noise"))
    with Fixture(folder, extra=["vsource src vcm dc 0 ac 1"]) as fixture:
        trimmed = trim_fixture(fixture)
        # the integrated plot is current after the analysis, and the spectrum is the one before it
        fixture.command("option noisedetail")
        devices, total = device_totals(fixture.command(f"noise v({node}) vsource dec 20 100 8k 1", "print all"))
        density = fixture.value("onoise_1k", "setplot previous", "let onoise_1k = onoise_spectrum[20]")
        spectrum = fixture.table("onoise_spectrum")
        if spectrum.shape[1] != 2:
            raise SystemExit(f"noise: the spectrum has {spectrum.shape[1]} columns, not frequency and density")

    np.savetxt(folder / "noise_density.txt", spectrum[:, :2],
               header=f"frequency onoise_spectrum (V/rtHz); code {trimmed['code']}")

    print(f"code = {trimmed['code']}")
    print(f"vn_uvrms = {total * 1e6:.3f}")
    print(f"vn_1k_nv = {density * 1e9:.2f}")
    for block, value in block_shares(devices, total).items():
        print(f"share_{block}_uvrms = {value * 1e6:.3f}")


if __name__ == "__main__":
    main()
