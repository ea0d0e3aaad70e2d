"""Table of the figures that the curve benches printed at tt, slow and fast, for the datasheet."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.curve_data import figure_table  # noqa: E402

# bench, its figures; decks print into run.log and command benches into command.log
FIGURES = {
    "supply": ["idd_ua"],
    "psrr": ["psrr_lp_217_db", "psrr_lp_1k_db", "psrr_vcm_217_db", "psrr_vcm_1k_db", "psrr_lp_vcm_217_db",
             "psrr_lp_vcm_1k_db"],
    "response": ["code", "f0_hz", "q"],
    "noise": ["code", "vn_uvrms", "vn_1k_nv"],
    "thd250": ["thd_db"],
    "thd500": ["thd_db"],
    "thd": ["thd_db"],
    "thd2k": ["thd_db"],
    "thd3k": ["thd_db"],
    "thd4k": ["thd_db"],
    "thd6k": ["thd_db"],
    "thd8k": ["thd_db"],
    "thd_bp": ["tone_hz", "thd_db"],
    "f0_code": ["f0_code0_hz", "f0_code63_hz"],
    "idd_signal": ["lp_out_mvpp", "idd_idle_ua", "idd_signal_ua", "idd_peak_ua", "vinv_idle_ua", "vinv_signal_ua",
                   "vinv_share_pct"],
}
DECKS = {"supply", "psrr", "idd_signal"}

if __name__ == "__main__":
    print("\n".join(figure_table(Path(sys.argv[1]), FIGURES, DECKS)))
