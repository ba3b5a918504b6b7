import math

import pytest

from dldo_sizer import crossings
from dldo_sizer.crossings import CrossingError, Row, Verdict

RIPPLE = Row("ripple", "loop", "ripple_mv", None, 40, False, 0, "mV")
MARGIN = Row("trim_range", "offset", "range_margin_mv", 0, None, False, 0, "mV")
MODE = Row("mode", "loop", "mode", 1, 1, False, 0, "")
KICKBACK = Row("kickback", "decide", "kickback_mv", None, 1, True, 0, "mV")


def run_folder(tmp_path, bench, name, text, log="command.log"):
    folder = tmp_path / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return tmp_path


# limits

@pytest.mark.parametrize("row, value, state", [
    (RIPPLE, 40.0, "met"), (RIPPLE, 40.001, "missed"),
    (MARGIN, 0.0, "met"), (MARGIN, -0.001, "missed"),
    (MODE, 1, "met"), (MODE, 2, "missed"), (MODE, 0, "missed"),
    (KICKBACK, 1.001, "missed (stretch)"), (KICKBACK, 0.999, "met (stretch)"),
])
def test_limits(row, value, state):
    assert crossings.judge(row, value) == state


# worst of a row

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_a_max_row_in_both_orders(order):
    found = [Verdict(RIPPLE, "ff_rchigh", "0.1m", 24.0, "met"), Verdict(RIPPLE, "ss_rclow", "0.1m", 31.0, "met")]
    assert crossings.worst([found[k] for k in order]).corner == "ss_rclow"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_a_min_row_in_both_orders(order):
    found = [Verdict(MARGIN, "ff_rchigh", "", 14.1, "met"), Verdict(MARGIN, "fs_cold_vinhigh", "", 4.1, "met")]
    assert crossings.worst([found[k] for k in order]).corner == "fs_cold_vinhigh"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_run_that_measured_nothing_is_worst_in_both_orders(order):
    found = [Verdict(RIPPLE, "ff_rchigh", "2m", 39.9, "met"), Verdict(RIPPLE, "ss_rclow", "2m", math.nan, "not")]
    assert crossings.worst([found[k] for k in order]).corner == "ss_rclow"


def test_worst_of_nothing_fails():
    with pytest.raises(CrossingError):
        crossings.worst([])


# run folders

def test_read_runs_by_bench_corner_and_load(tmp_path):
    run_folder(tmp_path, "loop_long", "ff_rchigh_iload_2m", "trim code -3\nmode = 1\nripple_mv = 3.2\n")
    run_folder(tmp_path, "decide", "ss_rclow", "kickback_mv = 1.08\n", log="post.log")
    run_folder(tmp_path, "loop_long", "ff_rchigh_iload_2m_sample_1", "garbage")
    runs = crossings.read_runs(tmp_path)
    assert runs == {("loop", "ff_rchigh", "2m"): {"mode": 1.0, "ripple_mv": 3.2},
                    ("decide", "ss_rclow", ""): {"kickback_mv": 1.08}}
    found = crossings.verdicts(runs, [RIPPLE, MODE, KICKBACK, MARGIN])
    assert [(item.row.name, item.state) for item in found] == [("kickback", "missed (stretch)"), ("ripple", "met"),
                                                               ("mode", "met")]


def test_row_with_loads_judges_only_those(tmp_path):
    light = Row("dc_error_mismatch", "loop", "dc_error_mv", None, 15, False, 6, "mV", loads=("0.1m",))
    run_folder(tmp_path, "loop_long", "tt_iload_2m", "dc_error_mv = 16\n")
    run_folder(tmp_path, "loop_long", "tt_iload_0.1m", "dc_error_mv = 14.9\n")
    found = crossings.verdicts(crossings.read_runs(tmp_path), [light])
    assert [(item.load, item.state) for item in found] == [("0.1m", "met")]


def test_failed_run_is_listed_with_its_error(tmp_path):
    run_folder(tmp_path, "loop", "sf_cold_vinlow_iload_2m", "error: loopbench: no corner sf_cold_vinlow\n")
    found = crossings.verdicts(crossings.read_runs(tmp_path), [RIPPLE])
    assert found[0].state == "not measured: error: loopbench: no corner sf_cold_vinlow"
    assert math.isnan(found[0].value)


def test_missing_figure_is_listed(tmp_path):
    run_folder(tmp_path, "loop", "tt_iload_2m", "mode = 1\n")
    found = crossings.verdicts(crossings.read_runs(tmp_path), [RIPPLE])
    assert found[0].state == "not measured: no figure ripple_mv"


@pytest.mark.parametrize("text, reason", [("mode = 1x\n", "not a number"), ("mode = nan\n", "not finite"),
                                          ("nothing here\n", "neither a figure nor an error")])
def test_garbled_log_fails(tmp_path, text, reason):
    run_folder(tmp_path, "loop", "tt_iload_2m", text)
    with pytest.raises(CrossingError, match=reason):
        crossings.read_runs(tmp_path)


def test_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "loop" / "tt_iload_2m").mkdir(parents=True)
    with pytest.raises(CrossingError, match="no command.log"):
        crossings.read_runs(tmp_path)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(CrossingError, match="no spec folder"):
        crossings.read_runs(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(CrossingError, match="no run"):
        crossings.read_runs(tmp_path)


# rows

def test_rows_of_the_configurations():
    found = {row.name: row for row in crossings.rows()}
    assert found["ripple"].max == 40 and found["ripple"].bench == "loop"
    assert found["trim_range"].min == 0 and found["decision_time"].max == 10
    assert found["offset_sigma"].statistic == "sigma"
    assert found["dc_error_mismatch"].loads == ("0.1m",) and found["mode"].loads == ("0.1m", "2m")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('[[spec]]\nname = "ripple"\nfigure = "ripple_mv"\n')
    with pytest.raises(CrossingError, match="garbled spec row"):
        crossings.read_config(path)
    path.write_text("[[spec]\n")
    with pytest.raises(CrossingError):
        crossings.read_config(path)
