"""Writes the summary of make thd-records from the run's folder.

usage: thd_records.py RUNS SUMMARY SOURCE

RUNS is the --out folder of signoff sim, and SOURCE names the commit that the run was made on.
"""

import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from doc.curve_data import CurveDataError, read_limits, read_samples  # noqa: E402

ROW = "thd_mismatch"
CORNERS = ("tt", "slow")
SAMPLES = 32


def summarise(values, limit):
    """Median, worst (highest) and the share at or under the limit, with the worst sample's number."""
    if len(values) < 2:
        raise CurveDataError(f"a summary needs two or more samples, not {len(values)}")
    worst = max(range(len(values)), key=lambda index: values[index])
    passing = sum(1 for value in values if value <= limit)
    return {"median": statistics.median(values), "worst": values[worst], "worst_sample": worst + 1,
            "passing": passing, "share": passing / len(values), "samples": len(values)}


def core_netlist(runs):
    """extracted or schematic, from the first line of the conveyor core's netlist in the run."""
    path = Path(runs) / "netlists" / "ccii_core.spice"
    if not path.is_file():
        raise CurveDataError(f"{path} is missing")
    first = path.read_text().split("\n", 1)[0]
    return "extracted" if "extracted" in first else "schematic"


def load(path, expected=SAMPLES, corners=CORNERS):
    samples, units = read_samples(path, [ROW], corners)
    if units[ROW] != "dB":
        raise CurveDataError(f"{path}: {ROW} is in {units[ROW]!r}, not dB")
    for corner in corners:
        count = len(samples[ROW][corner])
        if count != expected:
            raise CurveDataError(f"{path}: {ROW} has {count} samples at {corner}, not {expected}")
    return samples[ROW]


def report(samples, limit, netlist, source):
    lines = [
        "# THD at 1 kHz over mismatch samples",
        "",
        f"THD for 400 mVpp at lp at 1 kHz, the worst of vin DC at vcm +/- 50 mV, at the trimmed code "
        f"(`thd` bench through the row {ROW}, {netlist} conveyor core, default seeds). Run on {source}.",
        "",
        f"| Corner | Samples | Median | Worst (sample) | At or under {limit:g} dB |",
        "|---|---|---|---|---|",
    ]
    for corner, values in samples.items():
        result = summarise(values, limit)
        lines.append(f"| {corner} | {result['samples']} | {result['median']:.2f} dB "
                     f"| {result['worst']:.2f} dB ({result['worst_sample']}) "
                     f"| {result['passing']} of {result['samples']} ({100 * result['share']:.0f} %) |")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        sys.exit(__doc__)
    runs, target, source = arguments
    samples = load(Path(runs) / "spec" / "values.csv")
    limit = read_limits("signoff/biquad.toml", [ROW])[ROW]["max"]
    Path(target).write_text(report(samples, limit, core_netlist(runs), source))


if __name__ == "__main__":
    main(sys.argv[1:])
