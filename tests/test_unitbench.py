from pathlib import Path

import pytest

from dldo_sizer import study, unitbench

ROOT = Path(__file__).resolve().parent.parent


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(unitbench.BenchError, match="missing"):
        unitbench.run(tmp_path / "none.spice", output=None)


def test_netlist_without_punit_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B C\nr1 A B 1k\n.ends\n")
    with pytest.raises(unitbench.BenchError):
        unitbench.run_condition(netlist, "tt", 27, 0.9, 1.8, tmp_path)


def test_deck_fills_every_field(tmp_path):
    text = unitbench.deck_text(tmp_path / "punit.spice", "ss", -40, 0.882, 1.6)
    assert "{" not in text and "}" not in text
    assert ".lib " in text and " ss\n" in text and ".temp -40" in text
    assert "voff goff 0 1.60" in text and "vin vin 0 0.882" in text


def test_conditions_cover_the_study():
    wanted = {(c.process, c.temp, round(c.vin, 3)) for c in study.CONDITIONS}
    have = {(process, temp, round(vin, 3)) for process, temp, vin, _ in unitbench.CONDITIONS}
    assert wanted <= have


def test_extracted_unit_agrees_with_probe():
    extracted = ROOT / "design" / "unit_current.txt"
    if not extracted.is_file():
        pytest.fail("design/unit_current.txt is missing; run python3 -m dldo_sizer.unitbench on the extracted punit")
    ours = study.read_unit_data(extracted)
    probe = study.read_unit_data(study.PROBE_DATA)
    ratio = study.unit_current_per_um(ours, "tt", 27, 0.9) / study.unit_current_per_um(probe, "tt", 27, 0.9)
    assert 0.8 < ratio < 1.25
