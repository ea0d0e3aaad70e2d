"""Readers of the bench outputs and sign-off values behind the datasheet's curves."""

import csv
import math
import re
import tomllib
from pathlib import Path

import numpy as np

CORNERS = ("tt", "slow", "fast")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CurveDataError(ValueError):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise CurveDataError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise CurveDataError(f"{path} is empty")
    return text


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CurveDataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CurveDataError(f"{where}: {text!r} is not finite")
    return value


def read_table(path, columns):
    """The first line of a numpy text table (its header, without '#') and its rows."""
    text = _text(path)
    header = text.splitlines()[0]
    if not header.startswith("#"):
        raise CurveDataError(f"{path} has no header line")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CurveDataError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise CurveDataError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not {columns} columns")
    if not np.all(np.isfinite(data)):
        raise CurveDataError(f"{path} holds a value that is not finite")
    return header.lstrip("# ").strip(), data


def _rising(path, frequency):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CurveDataError(f"{path}: frequencies must be positive and rising")


def _header_number(header, name, path, unit=""):
    match = re.search(rf"\b{name} (\S+?){re.escape(unit)}(,|;|$)", header)
    if not match:
        raise CurveDataError(f"{path}: the header gives no {name}")
    return _number(match[1], f"{path}, {name}")


def read_response(path):
    """response.txt of the response bench: frequency, lp / vin, and the code, f0 and Q in its header."""
    header, data = read_table(path, 3)
    _rising(path, data[:, 0])
    code = _header_number(header, "code", path)
    if code != int(code) or not 0 <= code <= 63:
        raise CurveDataError(f"{path}: code {code:g} is not a trim code")
    return {
        "frequency": data[:, 0],
        "response": data[:, 1] + 1j * data[:, 2],
        "code": int(code),
        "f0_hz": _header_number(header, "f0", path, " Hz"),
        "q": _header_number(header, "Q", path),
    }


def read_noise_density(path):
    """noise_density.txt of the noise bench: frequency and output density in V/rtHz, and the code."""
    header, data = read_table(path, 2)
    _rising(path, data[:, 0])
    if "V/rtHz" not in header:
        raise CurveDataError(f"{path}: the header does not give the density in V/rtHz")
    if np.any(data[:, 1] <= 0):
        raise CurveDataError(f"{path}: a noise density is zero or negative")
    code = _header_number(header, "code", path)
    return {"frequency": data[:, 0], "density": data[:, 1], "code": int(code)}


def read_f0_code(path):
    """f0_code.txt of the f0_code bench: fitted f0 and Q at every code 0 to 63."""
    _, data = read_table(path, 3)
    codes = data[:, 0]
    if not np.array_equal(codes, np.arange(64)):
        raise CurveDataError(f"{path} does not hold codes 0 to 63 in order")
    if np.any(data[:, 1] <= 0) or np.any(data[:, 2] <= 0):
        raise CurveDataError(f"{path}: an f0 or Q is zero or negative")
    return {"code": codes.astype(int), "f0_hz": data[:, 1], "q": data[:, 2]}


def read_figures(path, names):
    """The named figures of a bench's printed output, where each is a line 'name = number'."""
    found = {}
    for line in _text(path).splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise CurveDataError(f"{path} prints {match[1]} twice")
            found[match[1]] = _number(match[2], f"{path}, {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CurveDataError(f"{path} prints no {', '.join(missing)}")
    return found


def figure_table(runs, figures, decks, corners=CORNERS):
    """Markdown rows of every bench's named figures at each corner, from a signoff sim folder's runs.

    Decks print into run.log and command benches into command.log.
    """
    lines = ["| Bench | Figure | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for bench, names in figures.items():
        log = "run.log" if bench in decks else "command.log"
        values = {corner: read_figures(Path(runs) / bench / corner / log, names) for corner in corners}
        for name in names:
            lines.append(f"| {bench} | {name} | " + " | ".join(f"{values[corner][name]:g}" for corner in corners) + " |")
    return lines


def read_limits(config, names):
    """min, max and unit of the named [[spec]] rows of a sign-off configuration and the files that it includes."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            content = tomllib.loads(_text(path))
        except tomllib.TOMLDecodeError as error:
            raise CurveDataError(f"{path}: {error}") from None
        included = content.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(Path(name))
        for spec in content.get("spec", []):
            if spec.get("name") in names:
                rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", "")}
    missing = [name for name in names if name not in rows]
    if missing:
        raise CurveDataError(f"{config} has no row {', '.join(missing)}")
    return rows


def read_samples(path, rows, corners=CORNERS):
    """Per-sample values of the named rows from a sign-off values.csv, as {row: {corner: [value of sample 1, ...]}}.

    Every row must have each corner, with samples numbered 1 to N and no gap or repeat.
    The unit of each row is returned beside its values as {row: unit}.
    """
    text = _text(path)
    reader = csv.reader(text.splitlines())
    if next(reader) != ["row", "where", "value", "unit", "netlist"]:
        raise CurveDataError(f"{path} does not start with the header of a sign-off values.csv")
    found = {row: {} for row in rows}
    units = {}
    for number, record in enumerate(reader, start=2):
        if len(record) != 5:
            raise CurveDataError(f"{path}, line {number}: {len(record)} fields, not 5")
        row, where, value, unit = record[:4]
        if row not in found:
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if not match:
            raise CurveDataError(f"{path}, line {number}: {where!r} is not 'CORNER sample N'")
        corner, sample = match[1], int(match[2])
        samples = found[row].setdefault(corner, {})
        if sample in samples:
            raise CurveDataError(f"{path}, line {number}: {row} {where} is given twice")
        samples[sample] = _number(value, f"{path}, line {number}")
        if units.setdefault(row, unit) != unit:
            raise CurveDataError(f"{path}, line {number}: {row} in {unit!r} and {units[row]!r}")
    result = {}
    for row in rows:
        if not found[row]:
            raise CurveDataError(f"{path} has no row {row}")
        result[row] = {}
        for corner in corners:
            samples = found[row].get(corner)
            if not samples:
                raise CurveDataError(f"{path}: row {row} has no sample at {corner}")
            if sorted(samples) != list(range(1, len(samples) + 1)):
                raise CurveDataError(f"{path}: row {row} at {corner} has samples {sorted(samples)}")
            result[row][corner] = [samples[sample] for sample in sorted(samples)]
    return result, units


def read_sweep(config, row, parameter):
    """The values of one parameter in the at table of a [[spec]] row of a configuration (not its includes)."""
    try:
        content = tomllib.loads(_text(config))
    except tomllib.TOMLDecodeError as error:
        raise CurveDataError(f"{config}: {error}") from None
    specs = [spec for spec in content.get("spec", []) if spec.get("name") == row]
    if len(specs) != 1:
        raise CurveDataError(f"{config} has {len(specs)} rows {row}, not one")
    values = specs[0].get("at", {}).get(parameter)
    if not isinstance(values, list) or len(values) < 2:
        raise CurveDataError(f"{config}: row {row} sweeps no list of {parameter}")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
        raise CurveDataError(f"{config}: row {row} gives a {parameter} that is not a number")
    if len(set(values)) != len(values):
        raise CurveDataError(f"{config}: row {row} gives a {parameter} twice")
    return values


def read_idd_amplitude(runs, amplitudes, corners=CORNERS):
    """Measured lp amplitude and the average and peak supply current of each run of the idd_amplitude bench.

    runs is the bench's folder, which holds a run for each corner and set amplitude in mVpp, named as
    signoff sim names them (tt_lp_mvpp_200). Returns {corner: {"set_mvpp", "lp_mvpp", "idd_ua", "peak_ua"}},
    each an array in rising amplitude.
    """
    amplitudes = sorted(amplitudes)
    if len(amplitudes) < 2 or amplitudes[0] < 0 or len(set(amplitudes)) != len(amplitudes):
        raise CurveDataError(f"amplitudes {amplitudes} are not two or more distinct values from 0 mVpp up")
    curves = {}
    for corner in corners:
        rows = []
        for amplitude in amplitudes:
            log = Path(runs) / f"{corner}_lp_mvpp_{amplitude:g}" / "run.log"
            figures = read_figures(log, ["lp_out_mvpp", "idd_signal_ua", "idd_peak_ua"])
            # the deck holds lp to 3 % and 1 mV of the set amplitude; more than this is a run of another amplitude
            if abs(figures["lp_out_mvpp"] - amplitude) > 0.05 * amplitude + 2:
                raise CurveDataError(f"{log}: lp swings {figures['lp_out_mvpp']:g} mVpp, not {amplitude:g}")
            if not 0 < figures["idd_signal_ua"] <= figures["idd_peak_ua"]:
                raise CurveDataError(f"{log}: average {figures['idd_signal_ua']:g} uA and peak "
                                     f"{figures['idd_peak_ua']:g} uA are not 0 < average <= peak")
            rows.append((amplitude, figures["lp_out_mvpp"], figures["idd_signal_ua"], figures["idd_peak_ua"]))
        columns = np.array(rows).T
        curves[corner] = dict(zip(("set_mvpp", "lp_mvpp", "idd_ua", "peak_ua"), columns))
    return curves
