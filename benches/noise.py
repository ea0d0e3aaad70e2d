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
BLOCKS = (("xdut.xcore", "core"), ("xdut.xbias", "bias_gen"), ("xdut.xref", "inv_bias"),
          ("xdut.xc1z", "banks"), ("xdut.xc1", "banks"), ("rsource", "source"))

# the resistor leaf's instance, and the share of each string by the ports at its ends
RESISTORS = "xdut.xres"
STRINGS = {"x": "rx1", "lp": "rx1", "bp": "rz", "vcm": "rz"}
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


def subcircuit(netlist, cell):
    """Ports and instance lines of one subcircuit of a netlist, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, body = None, []
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if ports is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
        elif words[0] == ".ends":
            return ports, body
        else:
            body.append(words)
    raise ValueError(f"no complete subcircuit {cell} in the netlist")


def string_blocks(netlist, cell="filter_res"):
    """The share of each resistor of the leaf, as (instance path, share) pairs, from the string that it lies on.

    Extraction numbers the leaf's inner nets, so a resistor is placed by the ports that its string of
    resistors reaches. A resistor with both ends on one net (a dummy) is left out, and a string that
    reaches the ports of two shares is an error."""
    ports, body = subcircuit(netlist, cell)
    missing = [port for port in STRINGS if port not in ports]
    if missing:
        raise ValueError(f"{cell} has no port {', '.join(missing)}")
    resistors = [(words[0], words[1], words[2]) for words in body
                 if words[0].startswith("x") and len(words) > 4 and "res_" in words[4]]
    if not resistors:
        raise ValueError(f"{cell} holds no resistor")

    # nets joined through resistor bodies
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for _, plus, minus in resistors:
        if plus != minus:
            parent[root(plus)] = root(minus)
    reached = {}
    for port, share in STRINGS.items():
        reached.setdefault(root(port), set()).add(share)

    blocks = []
    for name, plus, minus in resistors:
        if plus == minus:
            continue
        shares = reached.get(root(plus), set())
        if len(shares) != 1:
            raise ValueError(f"resistor {name} of {cell} reaches {sorted(shares) or 'no port'}")
        blocks.append((f"{RESISTORS}.{name}", next(iter(shares))))
    return blocks


def block_shares(devices, total, blocks=BLOCKS):
    """Integrated noise of each block in Vrms, adding each block's devices in power. ngspice itemises
    resistors but not the BSIM4 transistors, so whatever the itemised devices leave of the total is
    given as the share "rest", by difference."""
    power = {}
    for name, value in devices.items():
        path = name.split(".", 1)[1] if "." in name else name
        block = next((share for prefix, share in blocks if path == prefix or path.startswith(prefix + ".")), "other")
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
    blocks = (*string_blocks(Path(os.environ["SIGNOFF_NETLIST"]).read_text()), *BLOCKS)
    for block, value in block_shares(devices, total, blocks).items():
        print(f"share_{block}_uvrms = {value * 1e6:.3f}")


if __name__ == "__main__":
    main()
