import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", ["trim_bank", "ccii_ea", "filter_res"])
def test_schematic_matches_its_generator(cell, tmp_path):
    spec = importlib.util.spec_from_file_location(f"gen_{cell}", ROOT / "xschem" / f"gen_{cell}.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.build().write(tmp_path / f"{cell}.sch")
    assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
