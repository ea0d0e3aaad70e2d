import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from doc.curve_data import (CurveDataError, figure_table, read_f0_code, read_figures, read_idd_amplitude,
                            read_limits, read_noise_density, read_response, read_samples, read_sweep)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROWS = ["gain_1k_mismatch", "thd_mismatch"]


def altered(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new, 1))
    return path


# response.txt

def test_response_known_answer():
    curve = read_response(CASES / "response.txt")
    assert (curve["code"], curve["f0_hz"], curve["q"]) == (26, 8008.7, 0.7337)
    assert curve["frequency"].tolist() == [100, 1000, 8000]
    assert abs(curve["response"][1]) == pytest.approx(1.0)
    assert np.angle(curve["response"][2], deg=True) == pytest.approx(-90)


@pytest.mark.parametrize("old, new", [
    (", Q 0.7337", ""),
    ("code 26", "code 64"),
    ("f0 8008.7 Hz", "f0 8O08.7 Hz"),
    ("6.000000e-01 -8.000000e-01", "6.000000e-01 nan"),
    ("1.000000e+03 6", "1.000000e+05 6"),
    ("-8.000000e-01", ""),
])
def test_garbled_response_fails(tmp_path, old, new):
    with pytest.raises(CurveDataError):
        read_response(altered(tmp_path, "response.txt", old, new))


def test_missing_or_empty_response_fails(tmp_path):
    with pytest.raises(CurveDataError):
        read_response(tmp_path / "response.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(CurveDataError):
        read_response(tmp_path / "empty.txt")


# noise_density.txt

def test_noise_density_known_answer():
    curve = read_noise_density(CASES / "noise_density.txt")
    assert curve["code"] == 2
    assert (curve["density"] * 1e9).tolist() == pytest.approx([1250, 450, 500])
    assert curve["frequency"][-1] == pytest.approx(7943.282)


@pytest.mark.parametrize("old, new", [
    ("4.500000e-07", "-4.500000e-07"),
    ("4.500000e-07", "0"),
    ("(V/rtHz)", "(V^2/Hz)"),
    ("; code 2", ""),
    ("1.000000e+03 4.5", "1.000000e+02 4.5"),
    ("4.500000e-07", "4.500000e-07 1.0"),
    ("4.500000e-07", "inf"),
])
def test_garbled_noise_density_fails(tmp_path, old, new):
    with pytest.raises(CurveDataError):
        read_noise_density(altered(tmp_path, "noise_density.txt", old, new))


def test_missing_noise_density_fails(tmp_path):
    with pytest.raises(CurveDataError):
        read_noise_density(tmp_path / "noise_density.txt")


# f0_code.txt

def test_f0_code_known_answer():
    table = read_f0_code(CASES / "f0_code.txt")
    assert table["code"].tolist() == list(range(64))
    assert table["f0_hz"][27] == 8000.0
    assert table["f0_hz"][0] / table["f0_hz"][63] == pytest.approx(1 + 63 * 0.0129, rel=1e-5)


@pytest.mark.parametrize("old, new", [
    ("\n17 ", "\n18 "),
    ("\n63 ", "\n64 "),
    ("8000.00", "-8000.00"),
    ("8000.00", "8000,00"),
])
def test_garbled_f0_code_fails(tmp_path, old, new):
    with pytest.raises(CurveDataError):
        read_f0_code(altered(tmp_path, "f0_code.txt", old, new))


def test_short_f0_code_fails(tmp_path):
    lines = (CASES / "f0_code.txt").read_text().splitlines()
    path = tmp_path / "f0_code.txt"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(CurveDataError):
        read_f0_code(path)


# a bench's printed figures

def test_figures_known_answer():
    figures = read_figures(CASES / "command.log", ["thd_db", "code", "peak_in_v"])
    assert figures == {"thd_db": -66.53, "code": 26, "peak_in_v": 0.1997}


@pytest.mark.parametrize("old, new", [
    ("thd_db = -66.53", "thd_db = -66.5x3"),
    ("thd_db = -66.53", "thd_db = nan"),
    ("thd_db = -66.53", "thd_db ="),
    ("thd_db = -66.53", "thd_db = -66.53\nthd_db = -60.00"),
    ("thd_db = -66.53", "thd_dB = -66.53"),
])
def test_garbled_figures_fail(tmp_path, old, new):
    with pytest.raises(CurveDataError):
        read_figures(altered(tmp_path, "command.log", old, new), ["thd_db"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(CurveDataError):
        read_figures(tmp_path / "command.log", ["thd_db"])


# a sign-off run's values.csv

def test_samples_known_answer():
    samples, units = read_samples(CASES / "values.csv", ROWS)
    assert samples["gain_1k_mismatch"] == {"tt": [0.0701, 0.7967], "slow": [0.0122, -0.4321],
                                           "fast": [0.0824, -0.1768]}
    assert samples["thd_mismatch"] == {"tt": [-53.78], "slow": [-34.0], "fast": [-56.4]}
    assert units == {"gain_1k_mismatch": "dB", "thd_mismatch": "dB"}


def test_samples_keep_their_numbers_in_either_order(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert read_samples(path, ROWS) == read_samples(CASES / "values.csv", ROWS)


@pytest.mark.parametrize("old, new", [
    ("thd_mismatch,slow sample 1,-34.0", "thd_4k,slow sample 1,-34.0"),
    ("gain_1k_mismatch,fast sample 1,0.0824,dB,schematic\ngain_1k_mismatch,fast sample 2,-0.1768,dB,schematic\n",
     ""),
    ("0.7967", "0.79.67"),
    ("0.7967", ""),
    ("tt sample 2,0.7967", "tt sample 1,0.7967"),
    ("tt sample 2,0.7967", "tt sample 3,0.7967"),
    ("tt sample 2", "tt sample two"),
    ("-53.78,dB", "-53.78,uV"),
    ("-53.78,dB,schematic", "-53.78,dB"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist"),
])
def test_garbled_samples_fail(tmp_path, old, new):
    with pytest.raises(CurveDataError):
        read_samples(altered(tmp_path, "values.csv", old, new), ROWS)


def test_missing_values_fail(tmp_path):
    with pytest.raises(CurveDataError):
        read_samples(tmp_path / "values.csv", ROWS)


# limits of a configuration and its includes

def test_limits_through_an_include(monkeypatch):
    monkeypatch.chdir(ROOT)
    limits = read_limits("tests/cases/limits.toml", ROWS)
    assert limits["gain_1k_mismatch"] == {"min": -0.3, "max": 0.3, "unit": "dB"}
    assert limits["thd_mismatch"] == {"min": None, "max": -54, "unit": "dB"}


def test_missing_limit_fails(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(CurveDataError):
        read_limits("tests/cases/limits.toml", ROWS + ["thd_4k"])
    with pytest.raises(CurveDataError):
        read_limits("tests/cases/no_such.toml", ROWS)


# the spread plot refuses a run without its rows

def test_spread_plot_fails_without_a_row(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    values = tmp_path / "values.csv"
    values.write_text("\n".join(line for line in lines if not line.startswith("thd_mismatch,")) + "\n")
    target = tmp_path / "spread.png"
    environment = dict(os.environ, MPLCONFIGDIR=str(tmp_path / "matplotlib"))
    result = subprocess.run([sys.executable, "doc/plot_mismatch_spread.py", str(values), str(target)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "has no row thd_mismatch" in result.stderr
    assert not target.exists()


def test_spread_plot_draws_a_whole_run(tmp_path):
    target = tmp_path / "spread.png"
    environment = dict(os.environ, MPLCONFIGDIR=str(tmp_path / "matplotlib"))
    result = subprocess.run([sys.executable, "doc/plot_mismatch_spread.py", str(CASES / "values.csv"), str(target)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert target.stat().st_size > 1000


# the table of curve figures

PSRR = ["psrr_lp_217_db", "psrr_lp_vcm_217_db", "psrr_lp_vcm_1k_db"]


def psrr_runs(tmp_path, values):
    """A runs folder with the psrr case at each corner, its lp - vcm rejection at 1 kHz set per corner."""
    text = (CASES / "psrr_run.log").read_text()
    for corner, value in values.items():
        folder = tmp_path / "psrr" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text.replace("psrr_lp_vcm_1k_db = 52.0", f"psrr_lp_vcm_1k_db = {value}"))
    return tmp_path


def test_figure_table_known_answer(tmp_path):
    runs = psrr_runs(tmp_path, {"tt": 52.0, "slow": 38.5, "fast": 61.25})
    lines = figure_table(runs, {"psrr": PSRR}, {"psrr"})
    assert lines[0] == "| Bench | Figure | tt | slow | fast |"
    assert lines[3] == "| psrr | psrr_lp_vcm_217_db | 67 | 67 | 67 |"
    assert lines[4] == "| psrr | psrr_lp_vcm_1k_db | 52 | 38.5 | 61.25 |"


def test_figure_table_keeps_the_corners_apart(tmp_path):
    runs = psrr_runs(tmp_path, {"tt": 61.25, "slow": 38.5, "fast": 52.0})
    assert figure_table(runs, {"psrr": PSRR}, {"psrr"})[4] == "| psrr | psrr_lp_vcm_1k_db | 61.25 | 38.5 | 52 |"


def test_figure_table_fails_on_a_missing_figure_or_run(tmp_path):
    runs = psrr_runs(tmp_path, {"tt": 52.0, "slow": 38.5, "fast": 61.25})
    log = runs / "psrr" / "slow" / "run.log"
    log.write_text(log.read_text().replace("psrr_lp_vcm_217_db = 67.0", "psrr: a measure failed"))
    with pytest.raises(CurveDataError, match="psrr_lp_vcm_217_db"):
        figure_table(runs, {"psrr": PSRR}, {"psrr"})
    log.unlink()
    with pytest.raises(CurveDataError):
        figure_table(runs, {"psrr": ["psrr_lp_1k_db"]}, {"psrr"})
    with pytest.raises(CurveDataError):
        figure_table(runs, {"psrr": PSRR}, set())


def test_curve_figures_lists_the_new_rejection():
    from doc.curve_figures import FIGURES
    assert {"psrr_lp_vcm_217_db", "psrr_lp_vcm_1k_db"} <= set(FIGURES["psrr"])
    assert FIGURES["thd_bp"] == ["tone_hz", "thd_db"]


# the THD plot against frequency, with bp at f0

THD_BENCHES = ["thd250", "thd500", "thd", "thd2k", "thd3k", "thd4k", "thd6k", "thd8k"]


def thd_runs(tmp_path):
    lp = (CASES / "command.log").read_text()
    for bench in THD_BENCHES:
        for corner in ("tt", "slow", "fast"):
            folder = tmp_path / "runs" / bench / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(lp)
    for corner in ("tt", "slow", "fast"):
        folder = tmp_path / "runs" / "thd_bp" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((CASES / "thd_bp_command.log").read_text())
    return tmp_path / "runs"


def plot_thd(tmp_path, runs):
    target = tmp_path / "thd.png"
    environment = dict(os.environ, MPLCONFIGDIR=str(tmp_path / "matplotlib"))
    result = subprocess.run([sys.executable, "doc/plot_thd_frequency.py", str(runs), str(target)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    return result, target


def test_thd_plot_draws_lp_to_8k_and_bp(tmp_path):
    result, target = plot_thd(tmp_path, thd_runs(tmp_path))
    assert result.returncode == 0, result.stderr
    assert target.stat().st_size > 1000


@pytest.mark.parametrize("bench, old, new", [
    ("thd8k", "thd_db = -66.53", "thd: no figure"),
    ("thd_bp", "tone_hz = 8010", ""),
    ("thd_bp", "thd_db = -30.98", "thd_db = -30.9.8"),
])
def test_thd_plot_fails_without_a_figure(tmp_path, bench, old, new):
    runs = thd_runs(tmp_path)
    log = runs / bench / "slow" / "command.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    result, target = plot_thd(tmp_path, runs)
    assert result.returncode != 0
    assert "CurveDataError" in result.stderr
    assert not target.exists()


def test_thd_plot_fails_without_the_bp_run(tmp_path):
    runs = thd_runs(tmp_path)
    (runs / "thd_bp" / "fast" / "command.log").unlink()
    result, target = plot_thd(tmp_path, runs)
    assert result.returncode != 0 and not target.exists()


# supply current against the output amplitude

# lp amplitude, average and peak current of each run, from make curves' benches on the macro
IDD_RUNS = {
    "tt": {0: (0.0011, 32.0489, 32.0489), 100: (100.158, 32.5897, 33.2676), 200: (200.254, 34.2664, 37.4784),
           300: (300.293, 37.2365, 45.7258), 400: (400.314, 41.6532, 58.5768)},
    "slow": {0: (0.0002, 22.6914, 22.6916), 100: (100.197, 23.1132, 24.0133), 200: (200.28, 24.4602, 26.6283),
             300: (300.331, 26.9823, 32.7936), 400: (400.457, 30.952, 44.5849)},
    "fast": {0: (0.0038, 43.7284, 43.7285), 100: (100.109, 44.2391, 45.1307), 200: (200.199, 45.7946, 49.2002),
             300: (300.261, 48.471, 56.6921), 400: (400.309, 52.3546, 68.1332)},
}
AMPLITUDES = [0, 100, 200, 300, 400]


def idd_runs(tmp_path, runs=IDD_RUNS):
    """The idd_amplitude bench's folder, each run the case log with its own amplitude and currents."""
    text = (CASES / "idd_amplitude_run.log").read_text()
    for corner, points in runs.items():
        for amplitude, (swing, average, peak) in points.items():
            folder = tmp_path / "idd_amplitude" / f"{corner}_lp_mvpp_{amplitude}"
            folder.mkdir(parents=True)
            log = (text.replace("lp_out_mvpp = 200.254", f"lp_out_mvpp = {swing}")
                   .replace("idd_signal_ua = 34.2664", f"idd_signal_ua = {average}")
                   .replace("idd_peak_ua = 37.4784", f"idd_peak_ua = {peak}"))
            (folder / "run.log").write_text(log)
    return tmp_path / "idd_amplitude"


def test_idd_amplitude_known_answer(tmp_path):
    curves = read_idd_amplitude(idd_runs(tmp_path), AMPLITUDES)
    assert list(curves) == ["tt", "slow", "fast"]
    assert curves["tt"]["set_mvpp"].tolist() == AMPLITUDES
    assert curves["tt"]["lp_mvpp"][2] == 200.254
    assert curves["tt"]["idd_ua"].tolist() == [32.0489, 32.5897, 34.2664, 37.2365, 41.6532]
    assert curves["tt"]["idd_ua"][-1] - curves["tt"]["idd_ua"][0] == pytest.approx(9.6043)
    assert curves["tt"]["peak_ua"][-1] == 58.5768
    assert curves["slow"]["idd_ua"][-1] == 30.952
    assert curves["fast"]["idd_ua"][0] == 43.7284


def test_idd_amplitude_rises_in_either_order(tmp_path):
    runs = idd_runs(tmp_path)
    forward = read_idd_amplitude(runs, AMPLITUDES)
    backward = read_idd_amplitude(runs, list(reversed(AMPLITUDES)))
    for corner in forward:
        for name in forward[corner]:
            assert backward[corner][name].tolist() == forward[corner][name].tolist()
    assert forward["fast"]["idd_ua"].tolist() == sorted(forward["fast"]["idd_ua"].tolist())


def test_idd_amplitude_the_case_log_alone(tmp_path):
    folder = tmp_path / "idd_amplitude" / "tt_lp_mvpp_200"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / "idd_amplitude_run.log").read_text())
    assert read_figures(folder / "run.log", ["lp_out_mvpp", "idd_signal_ua", "idd_peak_ua"]) == {
        "lp_out_mvpp": 200.254, "idd_signal_ua": 34.2664, "idd_peak_ua": 37.4784}
    with pytest.raises(CurveDataError):
        read_idd_amplitude(tmp_path / "idd_amplitude", [0, 200], corners=("tt",))


@pytest.mark.parametrize("corner, amplitude, old, new", [
    ("slow", 300, "idd_signal_ua = 26.9823", "idd_signal: lp swings 251.2 mVpp, not 300, no current printed"),
    ("fast", 100, "idd_signal_ua = 44.2391", "idd_signal_ua = 44.23.91"),
    ("tt", 400, "idd_peak_ua = 58.5768", "idd_peak_ua = 40.1"),
    ("tt", 0, "idd_signal_ua = 32.0489", "idd_signal_ua = -32.0489"),
    ("fast", 400, "lp_out_mvpp = 400.309", "lp_out_mvpp = 300.261"),
    ("slow", 0, "lp_out_mvpp = 0.0002", "lp_out_mvpp = 100.197"),
])
def test_garbled_idd_amplitude_fails(tmp_path, corner, amplitude, old, new):
    runs = idd_runs(tmp_path)
    log = runs / f"{corner}_lp_mvpp_{amplitude}" / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(CurveDataError):
        read_idd_amplitude(runs, AMPLITUDES)


def test_idd_amplitude_fails_without_a_run(tmp_path):
    runs = idd_runs(tmp_path)
    (runs / "fast_lp_mvpp_300" / "run.log").unlink()
    with pytest.raises(CurveDataError):
        read_idd_amplitude(runs, AMPLITUDES)
    with pytest.raises(CurveDataError):
        read_idd_amplitude(runs, AMPLITUDES[:3] + [250])


@pytest.mark.parametrize("amplitudes", [[400], [100, 100, 200], [-100, 0, 100]])
def test_idd_amplitude_refuses_a_bad_sweep(tmp_path, amplitudes):
    with pytest.raises(CurveDataError):
        read_idd_amplitude(idd_runs(tmp_path), amplitudes)


def test_sweep_known_answer():
    assert read_sweep(CASES / "idd_sweep.toml", "idd_amplitude", "lp_mvpp") == AMPLITUDES


@pytest.mark.parametrize("row, parameter, old, new", [
    ("idd_amplitude", "temp", "", ""),
    ("idd_amplitude", "vdd", "", ""),
    ("idd_signal", "lp_mvpp", "", ""),
    ("idd_amplitude", "lp_mvpp", "[0, 100, 200, 300, 400]", "[0, 100, 100, 400]"),
    ("idd_amplitude", "lp_mvpp", "[0, 100, 200, 300, 400]", '["0", "100"]'),
    ("idd_amplitude", "lp_mvpp", "[0, 100, 200, 300, 400]", "[0, 100, 200"),
    ("idd_amplitude", "lp_mvpp", '[[spec]]\nname = "idd_amplitude"', '[[spec]]\nname = "idd_other"'),
])
def test_garbled_sweep_fails(tmp_path, row, parameter, old, new):
    with pytest.raises(CurveDataError):
        read_sweep(altered(tmp_path, "idd_sweep.toml", old, new), row, parameter)


def test_missing_sweep_config_fails(tmp_path):
    with pytest.raises(CurveDataError):
        read_sweep(tmp_path / "curves.toml", "idd_amplitude", "lp_mvpp")


def test_curve_figures_lists_the_signal_current():
    from doc.curve_figures import DECKS, FIGURES
    assert {"idd_idle_ua", "idd_signal_ua", "idd_peak_ua", "vinv_share_pct"} <= set(FIGURES["idd_signal"])
    assert "idd_signal" in DECKS


# the supply current plot, over the amplitudes that benches/curves.toml sweeps

def plot_idd(tmp_path, runs):
    target = tmp_path / "idd.png"
    environment = dict(os.environ, MPLCONFIGDIR=str(tmp_path / "matplotlib"))
    result = subprocess.run([sys.executable, "doc/plot_idd_amplitude.py", str(runs.parent), str(target)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    return result, target


def swept_runs(tmp_path):
    amplitudes = read_sweep(ROOT / "benches" / "curves.toml", "idd_amplitude", "lp_mvpp")
    idle = {"tt": 32.0, "slow": 22.7, "fast": 43.7}
    points = {corner: {amplitude: (amplitude + 0.3, current + 6e-5 * amplitude ** 2, current + 0.07 * amplitude)
                       for amplitude in amplitudes} for corner, current in idle.items()}
    return idd_runs(tmp_path, points)


def test_idd_plot_draws_every_corner(tmp_path):
    result, target = plot_idd(tmp_path, swept_runs(tmp_path))
    assert result.returncode == 0, result.stderr
    assert target.stat().st_size > 1000


def test_idd_plot_fails_without_a_run(tmp_path):
    runs = swept_runs(tmp_path)
    (runs / "slow_lp_mvpp_0" / "run.log").unlink()
    result, target = plot_idd(tmp_path, runs)
    assert result.returncode != 0
    assert "CurveDataError" in result.stderr
    assert not target.exists()
