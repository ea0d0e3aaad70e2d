#!/usr/bin/env python3
"""Types out xschem/filter_res.sch: the filter's resistor strings Rx1 and Rz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet, number  # noqa: E402

# unit res_high_po
UNIT_WIDTH = 1.41
UNIT_LENGTH = 380
UNIT_KOHM = 87.9

# name, first net, last net, inner net prefix, units
STRINGS = [
    ("x1", "x", "lp", "rx1", 8),
    ("z", "bp", "vcm", "rz", 16),
]

PORTS = [("iopin", net) for net in ("x", "lp", "bp", "vcm", "vss")]

PITCH = 80
ROW_PITCH = 200


def build():
    sheet = Sheet("gen_filter_res.py")
    sheet.pins(PORTS, -400, -400)
    rx1_units, rz_units = (string[4] for string in STRINGS)
    sheet.text(
        f"Every unit is res_high_po {number(UNIT_WIDTH)} x {number(UNIT_LENGTH)} um, {UNIT_KOHM} kohm at tt,\n"
        f"so Rx1 is {rx1_units * UNIT_KOHM:.0f} kohm and Rz {rz_units * UNIT_KOHM / 1000:.3f} Mohm. Both strings use one unit\n"
        "so that Q rests on their ratio alone, and several units in series keep\n"
        "the poly capacitance spread along the line. The body is the substrate, vss.",
        0, -400)

    for row, (tag, first, last, prefix, units) in enumerate(STRINGS):
        y = row * ROW_PITCH
        nets = [first] + [f"{prefix}_{k}" for k in range(1, units)] + [last]
        for k in range(units):
            sheet.resistor(f"R_{tag}_{k}", k * PITCH, y, UNIT_WIDTH, UNIT_LENGTH, nets[k], nets[k + 1], "vss")
    return sheet


if __name__ == "__main__":
    build().write(Path(__file__).with_name("filter_res.sch"))
