#!/usr/bin/env python3
"""Types out xschem/trim_bank.sch: the six-bit MIM trim bank."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet import Sheet, number  # noqa: E402

# unit capacitor
UNIT_SIDE = 9.7
FIXED_UNITS = 69
BITS = 6

# switch sizes: every switched unit has its own two pass gates and two holds of these sizes
PASS_N_WIDTH = 0.42
PASS_N_LENGTH = 0.15
PASS_P_WIDTH = 0.84
PASS_P_LENGTH = 0.35
HOLD_WIDTH = 0.42
HOLD_LENGTH = 0.15
INVERTER_N_WIDTH = 0.42
INVERTER_P_WIDTH = 0.84
INVERTER_LENGTH = 0.5

PORTS = [
    ("iopin", "vdd"), ("iopin", "vss"), ("iopin", "vcm"),
    ("iopin", "top"), ("iopin", "bot"),
] + [("ipin", f"b{i}") for i in range(BITS)]

UNITS_PER_ROW = 16
UNIT_PITCH = 80
ROW_PITCH = 160
SWITCH_PITCH = 120


def build():
    sheet = Sheet("gen_trim_bank.py")
    sheet.pins(PORTS, -400, -400)

    # 2.0 fF/um2 at tt, on a side grown by the 0.15 um edge term
    unit_pf = 2.0e-3 * (UNIT_SIDE + 0.15) ** 2
    sheet.text(
        f"Every capacitor is one {number(UNIT_SIDE)} x {number(UNIT_SIDE)} um unit, about {unit_pf:.3f} pF at tt,\n"
        "so the bank ratio is set by unit counts alone and the edge term cancels.\n"
        "The met3 plate (c1) faces top, which keeps its substrate capacitance off z in the C1z bank.",
        200, -400)

    # fixed part
    y = 0
    sheet.text(
        f"Cfix: {FIXED_UNITS} units always connected, about {FIXED_UNITS * unit_pf:.2f} pF,\n"
        f"so one unit is 1/{FIXED_UNITS} of it ({100 / FIXED_UNITS:.2f} %) and code 63 spans "
        f"{(FIXED_UNITS + 2 ** BITS - 1) / FIXED_UNITS:.2f} before wiring.\n"
        "The layout's array plan fixes the counts, so the unit's side centres the trim window\n"
        "on the extracted banks.", 200, y - 120)
    for k in range(FIXED_UNITS):
        sheet.capacitor(f"C_fixed_{k}", 200 + UNIT_PITCH * (k % UNITS_PER_ROW), y + ROW_PITCH * (k // UNITS_PER_ROW),
                        UNIT_SIDE, "top", "bot")
    y += ROW_PITCH * ((FIXED_UNITS + UNITS_PER_ROW - 1) // UNITS_PER_ROW) + 200

    sheet.text(
        "Every switched unit has its own switches, drawn beside it: an lvt pass gate to top and one to bot\n"
        f"(nfet {number(PASS_N_WIDTH)}/{number(PASS_N_LENGTH)}, pfet {number(PASS_P_WIDTH)}/{number(PASS_P_LENGTH)}), "
        "and a regular-Vt hold to vcm on each plate\n"
        f"({number(HOLD_WIDTH)}/{number(HOLD_LENGTH)}), so each bit's units can be spread over the array and every part\n"
        "has the same phase error. lvt because lp and z sit mid-rail at 1.2 V; the pfet is twice as wide\n"
        "to make up for its 0.35 um length; at slow a unit's peak on resistance is near 21 kohm x 32, 0.7 %\n"
        "of its reactance. Regular Vt in the holds keeps the leak into vcm low while a plate sits at vss.\n"
        "The kit's models are binned by width, so the switches are entered as the units that are drawn.",
        -2300, y - 300)

    for i in range(BITS):
        units = 2 ** i
        bit, bit_n = f"b{i}", f"b{i}_n"

        # bit inverter
        sheet.text(f"bit {i}: minimum-width regular-Vt inverter at L = 0.5 um, driving the {units} unit{'s' if units > 1 else ''}' switches.\n"
                   "It is static, so only its leakage counts: at L = 0.15 um the off pfet\n"
                   "leaked 7 nA at fast, too much with ena low.", -2300, y - 160)
        sheet.mos(f"M_inverter_n{i}", "nfet_01v8", -2200, y + 60, INVERTER_N_WIDTH, INVERTER_LENGTH,
                  bit_n, bit, "vss", "vss")
        sheet.mos(f"M_inverter_p{i}", "pfet_01v8", -2200, y - 20, INVERTER_P_WIDTH, INVERTER_LENGTH,
                  bit_n, bit, "vdd", "vdd")

        sheet.text(f"part {i}: {units} unit{'s' if units > 1 else ''}, {units * unit_pf:.2f} pF", -1800, y - 160)
        for k in range(units):
            x = -1800 + 4 * SWITCH_PITCH * (k % 4)
            row_y = y + ROW_PITCH * (k // 4)
            plate_top, plate_bot = f"u{i}_{k}_top", f"u{i}_{k}_bot"
            sheet.mos(f"M_top_n{i}_{k}", "nfet_01v8_lvt", x, row_y + 60, PASS_N_WIDTH, PASS_N_LENGTH,
                      plate_top, bit, "top", "vss")
            sheet.mos(f"M_top_p{i}_{k}", "pfet_01v8_lvt", x, row_y - 20, PASS_P_WIDTH, PASS_P_LENGTH,
                      plate_top, bit_n, "top", "vdd")
            sheet.mos(f"M_bot_n{i}_{k}", "nfet_01v8_lvt", x + SWITCH_PITCH, row_y + 60, PASS_N_WIDTH, PASS_N_LENGTH,
                      plate_bot, bit, "bot", "vss")
            sheet.mos(f"M_bot_p{i}_{k}", "pfet_01v8_lvt", x + SWITCH_PITCH, row_y - 20, PASS_P_WIDTH, PASS_P_LENGTH,
                      plate_bot, bit_n, "bot", "vdd")
            sheet.mos(f"M_hold_top{i}_{k}", "nfet_01v8", x + 2 * SWITCH_PITCH, row_y - 20, HOLD_WIDTH, HOLD_LENGTH,
                      plate_top, bit_n, "vcm", "vss")
            sheet.mos(f"M_hold_bot{i}_{k}", "nfet_01v8", x + 2 * SWITCH_PITCH, row_y + 60, HOLD_WIDTH, HOLD_LENGTH,
                      plate_bot, bit_n, "vcm", "vss")
            sheet.capacitor(f"C_part{i}_{k}", x + 3 * SWITCH_PITCH, row_y + 20, UNIT_SIDE, plate_top, plate_bot)
        y += ROW_PITCH * ((units + 3) // 4) + 300

    return sheet


if __name__ == "__main__":
    build().write(Path(__file__).with_name("trim_bank.sch"))
