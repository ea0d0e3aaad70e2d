#!/usr/bin/env python3
"""Types out xschem/ccii_ea.sch: the inverter-based error amplifier with its Nauta load."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet, number  # noqa: E402

# unit inverter, a fifth of the input inverter
UNIT_LENGTH = 2
UNIT_N_WIDTH = 1.2
UNIT_P_WIDTH = 2.4

# units per inverter
INPUT_UNITS = 5
DIODE_UNITS = 10
CROSS_UNITS = 8

PITCH = 80
ROW_PITCH = 700

# name, input net, output net, units, note
INVERTERS = [
    ("1", "x", "outp", INPUT_UNITS, "Inv1, x input"),
    ("2", "y", "outn", INPUT_UNITS, "Inv2, y input"),
    ("4", "outp", "outp", DIODE_UNITS, "Inv4, diode load"),
    ("5", "outn", "outn", DIODE_UNITS, "Inv5, diode load"),
    ("3", "outp", "outn", CROSS_UNITS, "Inv3, cross-coupled"),
    ("6", "outn", "outp", CROSS_UNITS, "Inv6, cross-coupled"),
]

NOTES = {
    "1": "five units (36 um2): about 1.6 mV NMOS and 2.2 mV PMOS\n"
         "threshold sigma for 0.15 pF on X. The 81 um2 tried\n"
         "matched better but its 0.35 pF on X cost the X loop\n"
         "its margin at fast (43 degrees)",
    "2": "same units as Inv1; beta follows their gm ratio",
    "4": f"{DIODE_UNITS} units against the input's {INPUT_UNITS}: with Inv3 this\n"
         "holds the common-mode gain near 0.28 and the\n"
         "differential gain near 2.5, which Q at slow needs",
    "5": "mirror of Inv4",
    "3": f"{CROSS_UNITS} units against the diode's {DIODE_UNITS}, so the differential\n"
         "load stays positive with a margin of many sigma and never latches",
    "6": "mirror of Inv3",
}


def build():
    sheet = Sheet("gen_ccii_ea.py")
    sheet.pins([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vinv"), ("ipin", "x"),
                ("ipin", "y"), ("opin", "outp"), ("opin", "outn")], -300, -300)
    sheet.text("vdd only passes through: every well here sits on vinv", -300, -10, 0.2)
    sheet.text(f"Every device is one unit inverter's half: NMOS {number(UNIT_N_WIDTH)}/{number(UNIT_LENGTH)}\n"
               f"and PMOS {number(UNIT_P_WIDTH)}/{number(UNIT_LENGTH)}, repeated, so each ratio is a count of units.\n"
               "The PMOS has twice the NMOS area, which balances their threshold\n"
               "spread (10.9 and 5.5 mV um in the kit) for the least offset per um2.", -300, 40, 0.2)

    for row, (tag, gate, output, units, title) in enumerate(INVERTERS):
        y = row * ROW_PITCH
        sheet.text(title, 0, y - 120, 0.3)
        sheet.text(NOTES[tag], 0, y + 280, 0.2)
        for unit in range(units):
            x = unit * PITCH
            sheet.mos(f"MP{tag}_{unit}", "pfet_01v8_lvt", x, y, UNIT_P_WIDTH, UNIT_LENGTH, output, gate, "vinv", "vinv")
            sheet.mos(f"MN{tag}_{unit}", "nfet_01v8_lvt", x, y + 200, UNIT_N_WIDTH, UNIT_LENGTH, output, gate, "vss", "vss")
    return sheet


if __name__ == "__main__":
    build().write(Path(__file__).with_name("ccii_ea.sch"))
