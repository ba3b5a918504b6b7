from pathlib import Path

import pytest

from dldo_sizer import loopbench, loopdense as dense
from dldo_sizer.loopbench import BenchError, Point, Segment
from dldo_sizer.sizing import load_design

CASES = Path(__file__).resolve().parent / "cases"
SIZES = load_design(keys=loopbench.KEYS)
UNIT = 7.5e-6


# point grid

def test_grid_holds_twenty_points_inside_one_unit_then_a_logarithmic_spread():
    loads = dense.grid(UNIT)
    near = [load for load in loads if load < loopbench.LIGHT + UNIT]
    assert len(near) == 20
    assert near[0] == pytest.approx(0.1e-3)
    assert near[1] - near[0] == pytest.approx(UNIT / 20)
    spread = loads[20:]
    assert len(spread) == 12
    assert spread[-1] == pytest.approx(2e-3)
    ratios = [b / a for a, b in zip(spread, spread[1:])]
    assert ratios == pytest.approx([20 ** (1 / 12)] * 11)


def test_unit_reaching_past_the_first_spread_point_fails():
    first = 0.1e-3 * 20 ** (1 / 12)
    dense.grid((first - 0.1e-3) * 20 / 19 * 0.999)
    with pytest.raises(BenchError, match="reaches past"):
        dense.grid((first - 0.1e-3) * 20 / 19 * 1.001)


@pytest.mark.parametrize("unit", [0.0, -1e-6, float("nan")])
def test_unit_current_not_above_zero_fails(unit):
    with pytest.raises(BenchError, match="not above zero"):
        dense.grid(unit)


def test_codes_just_inside_the_slew_limit_share_a_segment():
    assert dense.grouped([10.0, 14.0, 18.0]) == [[0, 1, 2]]


def test_codes_just_past_the_slew_limit_start_a_segment():
    assert dense.grouped([10.0, 14.01, 18.0]) == [[0], [1, 2]]


def test_downward_steps_are_limited_as_well():
    assert dense.grouped([18.0, 13.99, 10.0]) == [[0], [1, 2]]


def test_long_group_is_cut_at_the_segment_size():
    assert dense.grouped([0.0] * 5, size=2) == [[0, 1], [2, 3], [4]]


def test_no_codes_fails():
    with pytest.raises(BenchError):
        dense.grouped([])


@pytest.mark.parametrize("corner", loopbench.CORNERS)
@pytest.mark.parametrize("cap", dense.CAPS)
def test_plan_covers_the_grid_and_slews_a_few_units_at_most(corner, cap):
    segments = dense.plan(corner, SIZES, cap)
    loads = [point.iload for segment in segments for point in segment.points]
    model = segments[0].model
    assert loads == pytest.approx(dense.grid(loopbench.unit_current(model)))
    assert {segment.cuser for segment in segments} == {2.5e-12 if cap == "max" else 0.0}
    for segment in segments:
        codes = dense.model_codes(model, [point.iload for point in segment.points])
        assert all(abs(b - a) <= dense.SLEW_LIMIT for a, b in zip(codes, codes[1:]))
        assert segment.preset == loopbench.preset_for(model, segment.points[0].iload)[0]
    assert len({segment.name for segment in segments}) == len(segments)


# mode comparison

def point(predicted, figures, error=""):
    found = Point(0.1e-3, 40, predicted, 8.5)
    found.figures, found.error = figures, error
    return found


FIGURES = {"ripple_mv": 16.0, "ripple_settled_mv": 8.4, "dc_error_signed_mv": 1.7, "iq_ua": 3.24}


@pytest.mark.parametrize("predicted, measured, agree", [(1, 1, True), (1, 2, False), (2, 1, False), (2, 2, True)])
def test_modes_agree_only_when_equal(predicted, measured, agree):
    assert dense.agrees(point(predicted, FIGURES | {"mode": measured})) is agree


def test_mixed_window_is_mode_0_and_differs_from_the_model():
    mixed = point(1, FIGURES, "the complete runs have mixed lengths 1 2")
    assert dense.measured_mode(mixed) == 0
    assert not dense.agrees(mixed)


def test_counts_leave_unmeasured_points_out_of_the_agreement():
    results = {"none": [point(1, FIGURES | {"mode": 1}), point(1, FIGURES | {"mode": 2}), point(1, {}, "not measured")],
               "max": [point(1, FIGURES | {"mode": 1})]}
    found = dense.counts(results)
    assert found["none"] == {"points": 3, "measured": 2, "agree": 1, "mode1": 1}
    assert found["all"] == {"points": 4, "measured": 3, "agree": 2, "mode1": 2}


# command log

def segment_of(points):
    return Segment("dense_none_03", 0.0, 2, points)


def test_point_line_parses_back():
    measured = point(1, FIGURES | {"mode": 2})
    line = dense.point_line("none", segment_of([measured]), measured)
    (row,) = dense.parse_points(line + "\n")
    assert row["cap"] == "none" and row["segment"] == "dense_none_03" and row["preset"] == 2
    assert row["load"] == pytest.approx(0.1) and row["mode"] == 2 and row["predicted_mode"] == 1
    assert row["settled"] == pytest.approx(8.4) and row["dc_error"] == pytest.approx(1.7)
    assert row["agree"] is False


def test_mixed_point_line_parses_with_its_note():
    mixed = point(1, FIGURES, "the complete runs have mixed lengths 1 2")
    (row,) = dense.parse_points(dense.point_line("max", segment_of([mixed]), mixed))
    assert row["mode"] == 0 and row["note"].startswith("the complete runs")


def test_log_of_a_run_gives_tables():
    rows = dense.parse_points((CASES / "loop_dense_log.txt").read_text())
    assert len(rows) == 4
    text = dense.table(rows, "none")
    assert text.count("\n| 0.1") == 3
    assert "**mixed**" in text


@pytest.mark.parametrize("text, match", [
    ("trim code -3\n", "no point lines"),
    ("point none 0.10000 mA: segment dense_none_00 preset 0, predicted mode 1\n", "garbled"),
    ("point none 0.10000 mA: segment dense_none_00 preset 0, predicted mode 1 ripple 8.49 mV; measured mode 1 "
     "ripple x.5 mV settled 8.48 mV dc error +1.71 mV iq 3.2349 uA; agrees\n", "not a number"),
    ("point none 0.10000 mA: segment dense_none_00 preset 0, predicted mode 1 ripple 8.49 mV; measured mode 2 "
     "ripple 15.74 mV settled 8.48 mV dc error +1.71 mV iq 3.2349 uA; agrees\n", "says agrees"),
])
def test_garbled_log_fails(text, match):
    with pytest.raises(BenchError, match=match):
        dense.parse_points(text)


def test_missing_log_fails(tmp_path, capsys):
    assert dense.main(["--table", str(tmp_path / "missing.log")]) == 1
    assert "error: loopdense" in capsys.readouterr().err


def test_unknown_cap_fails(capsys):
    assert dense.main(["--caps", "none,huge"]) == 2
    assert "--caps" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dense.main(["--caps", "none"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
