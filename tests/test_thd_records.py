import subprocess
import sys
from pathlib import Path

import pytest

from benches.thd_records import core_netlist, load, report, summarise
from doc.curve_data import CurveDataError

ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def values_csv(path, samples, row="thd_mismatch", unit="dB"):
    lines = [HEADER, f"thd,tt,-60.0,{unit},schematic\n"]
    for corner, values in samples.items():
        lines += [f"{row},{corner} sample {number},{value},{unit},schematic\n"
                  for number, value in enumerate(values, start=1)]
    path.write_text("".join(lines))
    return path


def test_summary_known_answer():
    result = summarise([-60.0, -50.0, -58.0, -54.0], -54)
    assert result["median"] == pytest.approx(-56.0)
    assert (result["worst"], result["worst_sample"]) == (-50.0, 2)
    assert (result["passing"], result["samples"]) == (3, 4)
    assert result["share"] == pytest.approx(0.75)


def test_worst_is_the_highest_in_either_order():
    assert summarise([-34.0, -62.0, -55.0], -54)["worst"] == -34.0
    assert summarise([-62.0, -55.0, -34.0], -54)["worst_sample"] == 3
    assert summarise([-55.0, -62.0], -54)["share"] == 1.0
    assert summarise([-53.9, -40.0], -54)["share"] == 0.0


def test_summary_needs_samples():
    with pytest.raises(CurveDataError):
        summarise([-60.0], -54)


def test_load_and_report(tmp_path):
    path = values_csv(tmp_path / "values.csv", {"tt": [-60.0, -52.5, -58.0], "slow": [-40.0, -56.0, -55.0]})
    samples = load(path, expected=3)
    assert samples == {"tt": [-60.0, -52.5, -58.0], "slow": [-40.0, -56.0, -55.0]}
    text = report(samples, -54, "extracted", "commit abc1234")
    assert "| tt | 3 | -58.00 dB | -52.50 dB (2) | 2 of 3 (67 %) |" in text
    assert "| slow | 3 | -55.00 dB | -40.00 dB (1) | 2 of 3 (67 %) |" in text
    assert "extracted conveyor core" in text and "commit abc1234" in text


@pytest.mark.parametrize("samples, unit", [
    ({"tt": [-60.0, -52.5, -58.0], "slow": [-40.0, -56.0]}, "dB"),
    ({"tt": [-60.0, -52.5, -58.0]}, "dB"),
    ({"tt": [-60.0, -52.5, -58.0], "slow": [-40.0, -56.0, -55.0]}, "dBc"),
])
def test_short_or_garbled_runs_fail(tmp_path, samples, unit):
    with pytest.raises(CurveDataError):
        load(values_csv(tmp_path / "values.csv", samples, unit=unit), expected=3)


def test_garbled_value_and_missing_file_fail(tmp_path):
    path = values_csv(tmp_path / "values.csv", {"tt": [-60.0, -52.5], "slow": [-40.0, -56.0]})
    path.write_text(path.read_text().replace("-52.5", "-52.5.0"))
    with pytest.raises(CurveDataError):
        load(path, expected=2)
    with pytest.raises(CurveDataError):
        load(tmp_path / "none.csv", expected=2)


def test_core_netlist(tmp_path):
    with pytest.raises(CurveDataError):
        core_netlist(tmp_path)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ccii_core.spice").write_text("* ccii_core, extracted by Magic\n.subckt ccii_core\n")
    assert core_netlist(tmp_path) == "extracted"
    (tmp_path / "netlists" / "ccii_core.spice").write_text("* ccii_core\n.subckt ccii_core\n")
    assert core_netlist(tmp_path) == "schematic"


def test_command_writes_the_summary(tmp_path):
    runs = tmp_path / "runs"
    (runs / "spec").mkdir(parents=True)
    (runs / "netlists").mkdir()
    (runs / "netlists" / "ccii_core.spice").write_text("* ccii_core, extracted by Magic\n")
    values = [-60.0 + 0.25 * number for number in range(32)]
    values_csv(runs / "spec" / "values.csv", {"tt": values, "slow": list(reversed(values))})
    target = tmp_path / "summary.md"
    result = subprocess.run([sys.executable, "benches/thd_records.py", str(runs), str(target), "commit abc1234"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "| tt | 32 | -56.12 dB | -52.25 dB (32) | 25 of 32 (78 %) |" in text
    assert "| slow | 32 | -56.12 dB | -52.25 dB (1) | 25 of 32 (78 %) |" in text
