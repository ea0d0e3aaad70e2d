import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_bank_schematic_matches_its_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("gen_trim_bank", ROOT / "xschem" / "gen_trim_bank.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.build().write(tmp_path / "trim_bank.sch")
    assert (tmp_path / "trim_bank.sch").read_text() == (ROOT / "xschem" / "trim_bank.sch").read_text()


def test_error_amplifier_schematic_matches_its_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("gen_ccii_ea", ROOT / "xschem" / "gen_ccii_ea.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.build().write(tmp_path / "ccii_ea.sch")
    assert (tmp_path / "ccii_ea.sch").read_text() == (ROOT / "xschem" / "ccii_ea.sch").read_text()
