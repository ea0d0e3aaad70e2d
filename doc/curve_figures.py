"""Table of the figures that the curve benches printed at tt, slow and fast, for the datasheet."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.curve_data import CORNERS, read_figures  # noqa: E402

# bench, its figures; decks print into run.log and command benches into command.log
FIGURES = {
    "supply": ["idd_ua"],
    "psrr": ["psrr_lp_217_db", "psrr_lp_1k_db", "psrr_vcm_217_db", "psrr_vcm_1k_db"],
    "response": ["code", "f0_hz", "q"],
    "noise": ["code", "vn_uvrms", "vn_1k_nv"],
    "thd250": ["thd_db"],
    "thd500": ["thd_db"],
    "thd": ["thd_db"],
    "thd2k": ["thd_db"],
    "thd3k": ["thd_db"],
    "thd4k": ["thd_db"],
    "f0_code": ["f0_code0_hz", "f0_code63_hz"],
}
DECKS = {"supply", "psrr"}

runs = Path(sys.argv[1])
print("| Bench | Figure | " + " | ".join(CORNERS) + " |")
print("|---|---|" + "---|" * len(CORNERS))
for bench, names in FIGURES.items():
    log = "run.log" if bench in DECKS else "command.log"
    values = {corner: read_figures(runs / bench / corner / log, names) for corner in CORNERS}
    for name in names:
        print(f"| {bench} | {name} | " + " | ".join(f"{values[corner][name]:g}" for corner in CORNERS) + " |")
