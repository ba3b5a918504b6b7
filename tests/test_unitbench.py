from pathlib import Path

import pytest

from dldo_sizer import unitbench
from dldo_sizer.units import CONDITIONS, VOUT_POINTS, unit_conditions

ROOT = Path(__file__).resolve().parent.parent


def output(values):
    return "\n".join(f"unit {vout} {fine} {coarse} {leak}" for vout, fine, coarse, leak in values) + "\n"


def good():
    return [(vout, -1e-5, -1.1e-4, 1e-13) for vout in VOUT_POINTS]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(unitbench.BenchError, match="missing"):
        unitbench.run(tmp_path / "none.spice", tmp_path / "none.spice", output=None)


def test_deck_fills_every_field(tmp_path):
    condition = next(c for c in CONDITIONS if c.name == "slow_cold")
    text = unitbench.deck_text(tmp_path / "punit.spice", tmp_path / "punit_coarse.spice", condition)
    assert "{" not in text and "}" not in text
    assert " ss\n" in text and ".temp -40" in text and "voff goff 0 1.60" in text and "vin vin 0 0.882" in text
    assert "dc vout 0.700 0.8650 0.010" in text


def test_parse_reads_every_point_with_the_ammeter_sign():
    rows = unitbench.parse(output(good()), "deck")
    assert len(rows) == len(VOUT_POINTS) and rows[0] == (0.7, 1e-5, 1.1e-4, 1e-13)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "VOUT points"),
    (lambda rows: [(v, 1e-5, c, l) for v, f, c, l in rows], "does not drive"),
    (lambda rows: [(v, f, c, 1e-4) for v, f, c, l in rows], "off unit"),
    (lambda rows: [(v, float("nan"), c, l) for v, f, c, l in rows], "not finite"),
])
def test_parse_refuses_bad_output(change, message):
    with pytest.raises(unitbench.BenchError, match=message):
        unitbench.parse(output(change(good())), "deck")


def test_garbled_result_line_fails():
    with pytest.raises(unitbench.BenchError, match="garbled"):
        unitbench.parse("unit 0.7 x 1 1\n", "deck")


def test_conditions_are_the_distinct_unit_conditions():
    keys = [c.key for c in unit_conditions(CONDITIONS)]
    assert len(keys) == len(set(keys)) == 7
    assert {c.key for c in CONDITIONS} == set(keys)
