import lzma
from pathlib import Path

import numpy as np
import pytest

from dldo_sizer import decisions, loopbench
from dldo_sizer.decisions import DecisionError
from dldo_sizer.loopbench import BenchError, Point

CASES = Path(__file__).resolve().parent / "cases" / "loop"
VDD = 1.8
TOTAL = 648
LOAD = 0.1e-3
CLEAN_EDGE = 35
SLEW_EDGE = 2
START = 3.549e-6
STOP = 6.749e-6


@pytest.fixture(scope="module")
def unpack(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")

    def path(name):
        found = folder / name.removesuffix(".xz")
        if not found.exists():
            with lzma.open(CASES / name, "rt") as packed:
                found.write_text(packed.read())
        return found

    return path


@pytest.fixture(scope="module")
def case(unpack):
    tables = {}

    def table(name):
        if name not in tables:
            tables[name] = decisions.read_wrdata(unpack(f"{name}.txt.xz"))
        return dict(tables[name])

    return table


def measured(table, start_edge=CLEAN_EDGE, reversal=None, first=False):
    return loopbench.measure_point(table, Point(LOAD, start_edge), VDD, TOTAL, reversal, first)


# hand figures straight from the columns

def hand_edges(time, clock):
    level = VDD / 2
    k = np.flatnonzero((clock[:-1] < level) & (clock[1:] >= level))
    return time[k] + (level - clock[k]) * (time[k + 1] - time[k]) / (clock[k + 1] - clock[k])


def hand_slice(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.r_[start, time[inside], stop]
    return t, np.r_[np.interp(start, time, values), values[inside], np.interp(stop, time, values)]


def hand_mean(time, values, start, stop):
    t, v = hand_slice(time, values, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def hand_figures(table, start, stop):
    time, vout = table["time"], table["v(vout)"]
    edges = hand_edges(time, table["v(clk)"])
    edges = edges[(edges >= start) & (edges < stop)]
    up = np.interp(edges + 25e-9, time, table["v(up)"]) > VDD / 2
    changes = np.flatnonzero(up[1:] != up[:-1])
    runs = np.diff(changes)
    codes = np.interp(edges + 25e-9, time, table["v(code)"])
    _, window = hand_slice(time, vout, start, stop)
    before = np.interp(edges - 1e-9, time, vout)
    supply = -(table["i(vinput)"] + table["i(vlogic)"]) - LOAD
    return {
        "edges": len(edges),
        "runs": set(runs.tolist()),
        "mode": int(runs[0]) if len(set(runs.tolist())) == 1 else 0,
        "regulated": int(len(changes) > 0 and codes.min() > 0.5 and codes.max() < TOTAL - 0.5),
        "codes": codes,
        "ripple_mv": (window.max() - window.min()) * 1e3,
        "ripple_settled_mv": (before.max() - before.min()) * 1e3,
        "dc_error_signed_mv": (hand_mean(time, vout, start, stop) - 0.8) * 1e3,
        "iq_ua": hand_mean(time, supply, start, stop) * 1e6,
    }


# clean mode 1

def test_clean_window_by_hand(case):
    table = case("clean")
    hand = hand_figures(table, START, STOP)
    assert hand["edges"] == 32
    assert hand["runs"] == {1}
    assert set(np.round(hand["codes"]).astype(int)) == {12, 13}
    assert 0 < hand["ripple_settled_mv"] < hand["ripple_mv"] < 40
    assert 0 < hand["iq_ua"] < 20

    figures = measured(table)
    assert figures["mode"] == hand["mode"] == 1
    assert figures["decisions"] == 32
    assert figures["regulated"] == hand["regulated"] == 1
    assert figures["ripple_mv"] == pytest.approx(hand["ripple_mv"], rel=1e-3)
    assert figures["ripple_settled_mv"] == pytest.approx(hand["ripple_settled_mv"], rel=1e-3)
    assert figures["dc_error_signed_mv"] == pytest.approx(hand["dc_error_signed_mv"], rel=1e-3)
    assert figures["dc_error_mv"] == pytest.approx(abs(hand["dc_error_signed_mv"]), rel=1e-3)
    assert figures["iq_ua"] == pytest.approx(hand["iq_ua"], rel=1e-3)


def test_clean_window_after_recorded_reversal(case):
    reversal = loopbench.first_reversal(case("slew"), VDD, loopbench.edge(SLEW_EDGE) - loopbench.WINDOW_LEAD)
    assert measured(case("clean"), reversal=reversal, first=True)["mode"] == 1


def test_first_reversal_of_recording(case):
    found = loopbench.first_reversal(case("slew"), VDD, loopbench.edge(SLEW_EDGE) - loopbench.WINDOW_LEAD)
    assert found == pytest.approx(1.45e-6, abs=1e-12)


def test_no_reversal(case):
    table = case("slew")
    table["v(up)"] = np.zeros_like(table["v(up)"])
    assert loopbench.first_reversal(table, VDD, loopbench.edge(SLEW_EDGE) - loopbench.WINDOW_LEAD) is None
    with pytest.raises(DecisionError, match="fewer than 16 periods of settling"):
        measured(case("clean"), reversal=None, first=True)


# settling limit of the first point: 16 periods from the first reversal to the window

@pytest.mark.parametrize("late, passes", [(-100e-9, True), (0.0, True), (1e-12, False), (1e-9, False),
                                          (100e-9, False)])
def test_settling_limit(case, late, passes):
    reversal = loopbench.edge(CLEAN_EDGE - loopbench.SETTLE) + late
    if passes:
        assert measured(case("clean"), reversal=reversal, first=True)["mode"] == 1
    else:
        with pytest.raises(DecisionError, match="fewer than 16 periods of settling"):
            measured(case("clean"), reversal=reversal, first=True)


def test_settling_limit_exact_at_edge_34(case):
    table = case("clean")
    table["time"] = table["time"] - loopbench.PERIOD
    reversal = loopbench.edge(CLEAN_EDGE - 1 - loopbench.SETTLE)
    assert measured(table, start_edge=CLEAN_EDGE - 1, reversal=reversal, first=True)["mode"] == 1


# windows that must not give a mode

def test_mixed_runs_fail(case):
    hand = hand_figures(case("mixed"), START, STOP)
    assert hand["runs"] == {1, 2}
    with pytest.raises(DecisionError, match="mixed lengths") as error:
        measured(case("mixed"))
    assert "mode" not in error.value.figures
    assert error.value.figures["decisions"] == 32


def test_slew_from_preset_fails(case):
    table = case("slew")
    start = loopbench.edge(SLEW_EDGE) - loopbench.WINDOW_LEAD
    codes = np.round(np.interp(loopbench.edge(np.arange(SLEW_EDGE, SLEW_EDGE + 13)) + 25e-9, table["time"],
                               table["v(code)"]))
    assert codes.tolist() == list(range(24, 11, -1))
    assert np.interp(start, table["time"], table["v(code)"]) == pytest.approx(25)
    with pytest.raises(DecisionError, match="opens with a run of 12 equal decisions"):
        measured(table, start_edge=SLEW_EDGE)


def test_slew_fails_settling_first(case):
    table = case("slew")
    reversal = loopbench.first_reversal(table, VDD, loopbench.edge(SLEW_EDGE) - loopbench.WINDOW_LEAD)
    with pytest.raises(DecisionError, match="fewer than 16 periods of settling"):
        measured(table, start_edge=SLEW_EDGE, reversal=reversal, first=True)


def test_code_stuck_at_total(case):
    figures = measured(case("stuck"))
    assert hand_figures(case("stuck"), START, STOP)["regulated"] == 0
    assert figures["regulated"] == 0
    assert figures["mode"] == 1
    assert figures["ripple_mv"] == measured(case("clean"))["ripple_mv"]


# the register's code at the sampling instants

@pytest.mark.parametrize("offset, passes", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False)])
def test_code_tolerance(case, offset, passes):
    table = case("clean")
    table["v(code)"] = table["v(code)"] + offset
    if passes:
        assert measured(table)["regulated"] == 1
    else:
        with pytest.raises(DecisionError, match="not a whole number"):
            measured(table)


@pytest.mark.parametrize("code, regulated", [(0, 0), (1, 1), (TOTAL - 1, 1), (TOTAL, 0)])
def test_code_at_the_ends(case, code, regulated):
    table = case("clean")
    table["v(code)"] = np.full_like(table["v(code)"], code)
    assert measured(table)["regulated"] == regulated


@pytest.mark.parametrize("code", [-1, TOTAL + 1])
def test_code_outside_register(case, code):
    table = case("clean")
    table["v(code)"] = np.full_like(table["v(code)"], code)
    with pytest.raises(DecisionError, match="outside 0 to 648"):
        measured(table)


def test_settled_ripple_needs_two_edges(case):
    with pytest.raises(DecisionError, match="holds 1 rising CLK edges"):
        loopbench.settled_ripple_mv(case("clean"), START, START + 50e-9, VDD)


# broken files

def test_truncated_file(unpack):
    with pytest.raises(DecisionError, match="ends inside a line"):
        decisions.read_wrdata(unpack("truncated.txt.xz"))


def test_short_row_with_its_newline(tmp_path, unpack):
    text = unpack("truncated.txt.xz").read_text() + "\n"
    path = tmp_path / "short.txt"
    path.write_text(text)
    with pytest.raises(DecisionError, match="line 3002 is garbled: 5 columns"):
        decisions.read_wrdata(path)


def test_truncated_inside_last_number(unpack):
    with pytest.raises(DecisionError, match="ends inside a line"):
        decisions.read_wrdata(unpack("truncated_number.txt.xz"))


def test_garbled_line(unpack):
    with pytest.raises(DecisionError, match="line 3002 is garbled: .*7.964O10439e-01"):
        decisions.read_wrdata(unpack("garbled.txt.xz"))


def test_missing_file(tmp_path):
    with pytest.raises(DecisionError, match="is missing"):
        decisions.read_wrdata(tmp_path / "loop_light_none.txt")


# worst of a run's points

def point(ripple=10.0, settled=8.0, dc_error=2.0, iq=3.0, mode=1, predicted_mode=1, predicted_ripple=8.0,
          error=""):
    figures = {"regulated": 1, "mode": mode, "ripple_mv": ripple, "ripple_settled_mv": settled,
               "dc_error_mv": dc_error, "iq_ua": iq}
    return Point(LOAD, CLEAN_EDGE, predicted_mode, predicted_ripple, 0.0, figures, error)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_greatest(order):
    first = point(ripple=12.0, settled=7.0, dc_error=1.5, iq=3.5, predicted_ripple=8.0)
    second = point(ripple=9.0, settled=9.0, dc_error=4.0, iq=2.5, predicted_ripple=10.0)
    figures = loopbench.worst([first, second][::order])
    assert figures["ripple_mv"] == 12.0
    assert figures["ripple_settled_mv"] == 9.0
    assert figures["dc_error_mv"] == 4.0
    assert figures["iq_ua"] == 3.5
    assert figures["ripple_model_error"] == pytest.approx(0.125)
    assert figures["mode"] == 1
    assert figures["mode_agree"] == 1
    assert figures["regulated"] == 1


@pytest.mark.parametrize("position", [0, 1, 2])
def test_worst_mode_2_among_mode_1(position):
    points = [point(), point()]
    points.insert(position, point(mode=2))
    figures = loopbench.worst(points)
    assert figures["mode"] == 2
    assert figures["mode_agree"] == 0


@pytest.mark.parametrize("position", [0, 1])
def test_worst_with_failed_point(case, position):
    good = Point(LOAD, CLEAN_EDGE, 1, 8.0)
    good.figures = measured(case("clean"))
    failed = Point(LOAD, CLEAN_EDGE, 1, 8.0)
    with pytest.raises(DecisionError) as error:
        measured(case("mixed"))
    failed.error, failed.figures = str(error.value), dict(error.value.figures)
    points = [good, failed] if position else [failed, good]

    figures = loopbench.worst(points)
    assert figures["mode"] == 0
    assert figures["mode_agree"] == 0
    assert figures["ripple_mv"] == good.figures["ripple_mv"]
    assert figures["iq_ua"] == good.figures["iq_ua"]


def test_worst_with_unsettled_point(case):
    good = Point(LOAD, CLEAN_EDGE, 1, 8.0)
    good.figures = measured(case("clean"))
    failed = Point(LOAD, CLEAN_EDGE, 1, 8.0)
    with pytest.raises(DecisionError) as error:
        measured(case("clean"), reversal=None, first=True)
    failed.error, failed.figures = str(error.value), dict(error.value.figures)
    figures = loopbench.worst([good, failed])
    assert figures["regulated"] == 0
    assert figures["mode"] == 0


def test_worst_of_nothing():
    with pytest.raises(BenchError, match="no load point"):
        loopbench.worst([])
