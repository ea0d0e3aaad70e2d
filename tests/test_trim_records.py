import json

import pytest

from benches.trim_records import RecordError, load_runs, outside, spread


def test_spread_of_known_values():
    result = spread([7900.0, 8100.0, 8000.0, 8000.0])
    assert result["least"] == 7900.0 and result["greatest"] == 8100.0
    assert result["mean"] == pytest.approx(8000.0)
    assert result["sigma"] == pytest.approx(81.65, rel=1e-3)
    assert result["span_pct"] == pytest.approx(2.5)


def test_spread_fails_on_too_few_or_garbled_values():
    with pytest.raises(RecordError):
        spread([8000.0])
    with pytest.raises(RecordError):
        spread([8000.0, float("nan")])


def test_outside_finds_both_ends_in_either_order():
    low, high, inside = {"f0": 7800.0}, {"f0": 8200.0}, {"f0": 8000.0}
    assert outside([low, inside, high], "f0") == [low, high]
    assert outside([high, inside, low], "f0") == [high, low]


def write(folder, name, record):
    (folder / name).mkdir(parents=True)
    (folder / name / "model.json").write_text(json.dumps(record))


def test_load_runs_wants_every_seed(tmp_path):
    for corner in ("tt", "slow", "fast"):
        for seed in (1, 2):
            write(tmp_path, f"{corner}_{seed}", {"corner": corner, "seed": str(seed), "code": 27})
        write(tmp_path, f"{corner}_nominal", {"corner": corner, "seed": None, "code": 27})
    found = load_runs(tmp_path, 2)
    assert [r["seed"] for r in found["slow"]] == [1, 2]
    (tmp_path / "fast_2" / "model.json").unlink()
    with pytest.raises(RecordError):
        load_runs(tmp_path, 2)


def test_load_runs_fails_on_a_garbled_record(tmp_path):
    write(tmp_path, "tt_1", {"corner": "tt", "seed": "one"})
    with pytest.raises(RecordError):
        load_runs(tmp_path, 1)
    (tmp_path / "tt_1" / "model.json").write_text("{ not json")
    with pytest.raises(RecordError):
        load_runs(tmp_path, 1)
