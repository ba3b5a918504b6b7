import lzma
import tomllib
from pathlib import Path

import pytest

from dldo_sizer import decisions, longloop, loopbench
from dldo_sizer.longloop import LongError
from dldo_sizer.loopbench import Point

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
TOTAL = 648
LOAD = 0.1e-3
CLEAN_EDGE = 35
CROSSING = {"SIGNOFF_PROCESS": "sf", "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.8", "SIGNOFF_VIN": "0.882"}
DECK = "* loop\n.include header.spice\nvlogic vdd 0 {vdd}\nvreference vref 0 0.8\n.end\n"


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")

    def table(name):
        found = folder / f"{name}.txt"
        if not found.exists():
            with lzma.open(CASES / "loop" / f"{name}.txt.xz", "rt") as packed:
                found.write_text(packed.read())
        return decisions.read_wrdata(found)

    return table


# corners

@pytest.mark.parametrize("config", ["crossings_dldo.toml", "crossings_comparator.toml"])
def test_crossings_match_the_configurations(config):
    corners = tomllib.loads((ROOT / "signoff" / config).read_text())["corner"]
    assert [corner["name"] for corner in corners] == [item.name for item in longloop.CROSSINGS]
    for corner, item in zip(corners, longloop.CROSSINGS):
        assert (corner["process"], corner["temp"], corner["vdd"], corner["params"]["vin"]) == \
            (item.process, item.temp, item.vdd, item.vin)
        assert corner.get("cap", "nom") == item.cap
        assert corner.get("res", "nom") == corner.get("cap", "nom")


def test_locked_corner_is_the_bench_condition():
    assert longloop.condition_for("slow_cold", {}) is loopbench.condition("slow_cold")


def test_crossing_with_its_own_environment():
    assert longloop.condition_for("sf_cold_vinlow", CROSSING) is longloop.crossing("sf_cold_vinlow")


@pytest.mark.parametrize("key, value, passes", [("SIGNOFF_VDD", "1.8000009", True), ("SIGNOFF_VDD", "1.800002", False),
                                                ("SIGNOFF_VIN", "0.8819991", True), ("SIGNOFF_VIN", "0.881998", False),
                                                ("SIGNOFF_TEMP", "-39", False), ("SIGNOFF_PROCESS", "ss", False),
                                                ("SIGNOFF_VIN", "0.88x", False)])
def test_crossing_environment_limits(key, value, passes):
    environ = dict(CROSSING, **{key: value})
    if passes:
        assert longloop.condition_for("sf_cold_vinlow", environ).name == "sf_cold_vinlow"
        return
    with pytest.raises(LongError):
        longloop.condition_for("sf_cold_vinlow", environ)


def test_crossing_without_vin_fails():
    environ = {key: value for key, value in CROSSING.items() if key != "SIGNOFF_VIN"}
    with pytest.raises(LongError, match="SIGNOFF_VIN is not set"):
        longloop.condition_for("sf_cold_vinlow", environ)


def test_unknown_corner_fails():
    with pytest.raises(LongError, match="no corner named slow_hot"):
        longloop.condition_for("slow_hot", CROSSING)


def test_loop_condition_passes_a_crossing_through():
    found = longloop.crossing("ff_rchigh")
    assert loopbench.condition(found) is found


def test_timing_of_a_crossing_missing_from_the_file_fails(tmp_path):
    path = tmp_path / "timing.toml"
    path.write_text("[ff_rchigh]\ngate_delay_rise_ns = 3.0\ngate_delay_fall_ns = 3.0\ngate_rise_ns = 0.7\n"
                    "gate_fall_ns = 0.3\n")
    assert longloop.timing_for("ff_rchigh", path)["gate_rise"] == pytest.approx(0.7e-9)
    with pytest.raises(LongError, match="no corner ss_rclow"):
        longloop.timing_for("ss_rclow", path)


def test_model_inputs_of_a_crossing_without_data_fail(tmp_path):
    units = tmp_path / "unit_current.txt"
    units.write_text((ROOT / "design" / "unit_current.txt").read_text())
    with pytest.raises(LongError, match="no data for ss, 27 C"):
        longloop.inputs_for("ss_rclow", unit_data=units)


def test_missing_keys_names_each_condition_once():
    found = longloop.missing_keys({("sf", -40.0, 0.882)})
    assert [item.name for item in found] == ["ff_cold_vinhigh", "fs_cold_vinhigh", "ff_hot_low", "ff_rchigh",
                                             "ss_rclow"]
    assert longloop.missing_keys({item.key for item in longloop.CROSSINGS}) == []


# noise on VREF

def test_with_noise_replaces_the_reference():
    deck = longloop.with_noise(DECK, 284.4e-6, 3)
    assert "vreference vref 0 0.8\n" not in deck
    assert "\nvreference vref 0 dc 0.8 trrandom(2 100n 0 0.0002844 0)\n" in deck
    # ngspice keeps the first seed, so the noise seed comes ahead of the header's own
    assert deck.startswith("* loop\n.option seed=3\n.include header.spice\n")


@pytest.mark.parametrize("deck, sigma, seed, reason", [
    (DECK.replace("vreference vref 0 0.8\n", ""), 1e-4, 1, "not one"),
    (DECK + "vreference vref 0 0.8\n", 1e-4, 1, "not one"),
    (DECK, 0.0, 1, "not positive"),
    (DECK, 1e-4, 0, "at least 1"),
    (DECK, 1e-4, True, "at least 1"),
])
def test_with_noise_fails(deck, sigma, seed, reason):
    with pytest.raises(LongError, match=reason):
        longloop.with_noise(deck, sigma, seed)


def test_read_noise(tmp_path):
    path = tmp_path / "noise.toml"
    path.write_text("[tt]\nsigma_uv = 284.4\n[slow_cold]\nsigma_uv = -1\n[fast_hot]\nsigma_uv = true\n")
    assert longloop.read_noise("tt", path) == pytest.approx(284.4e-6)
    for corner, reason in (("slow_cold", "not a positive number"), ("fast_hot", "not a positive number"),
                           ("ff_rchigh", "no corner ff_rchigh")):
        with pytest.raises(LongError, match=reason):
            longloop.read_noise(corner, path)


def test_read_noise_fails_on_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "noise.toml"
    path.write_text("[tt\nsigma_uv = 1\n")
    with pytest.raises(LongError):
        longloop.read_noise("tt", path)
    with pytest.raises(LongError, match="missing"):
        longloop.read_noise("tt", tmp_path / "none.toml")


def test_committed_noise_file_reads():
    for corner in loopbench.CORNERS:
        assert 50e-6 < longloop.read_noise(corner) < 1e-3


# figures

def test_clean_window_counts_single_runs(case):
    figures, error = longloop.measure_point(case("clean"), Point(LOAD, CLEAN_EDGE), VDD, TOTAL, None, False)
    assert error == "" and figures["mode"] == 1
    assert figures["runs_1"] == 30 and figures["runs_2"] == 0 and figures["runs_longer"] == 0
    assert figures["ripple_settled_mv"] > 0


def test_mixed_window_keeps_its_figures(case):
    figures, error = longloop.measure_point(case("mixed"), Point(LOAD, CLEAN_EDGE), VDD, TOTAL, None, False)
    assert "mixed lengths" in error and "mode" not in figures
    assert figures["runs_1"] > 0 and figures["runs_2"] > 0
    assert {"ripple_mv", "ripple_settled_mv", "dc_error_mv"} <= set(figures)


@pytest.mark.parametrize("periods, passes", [(0, True), (1, False)])
def test_settling_limit_of_the_first_window(case, periods, passes):
    start = loopbench.edge(CLEAN_EDGE) - loopbench.WINDOW_LEAD
    reversal = start - loopbench.SETTLE * loopbench.PERIOD + loopbench.WINDOW_LEAD + periods * loopbench.PERIOD
    point = Point(LOAD, CLEAN_EDGE)
    if passes:
        longloop.measure_point(case("clean"), point, VDD, TOTAL, reversal, True)
        return
    with pytest.raises(LongError, match="settling"):
        longloop.measure_point(case("clean"), point, VDD, TOTAL, reversal, True)


def test_first_window_without_reversal_fails(case):
    with pytest.raises(LongError, match="settling"):
        longloop.measure_point(case("clean"), Point(LOAD, CLEAN_EDGE), VDD, TOTAL, None, True)


def points_with(errors, modes=(1, 1)):
    found = []
    for error, mode in zip(errors, modes):
        point = Point(LOAD, CLEAN_EDGE)
        point.figures = {"regulated": 1, "ripple_mv": 10.0, "ripple_settled_mv": 5.0, "dc_error_mv": abs(error),
                         "dc_error_signed_mv": error, "iq_ua": 3.0, "runs_1": 30, "runs_2": 1, "runs_longer": 0}
        if mode:
            point.figures["mode"] = mode
        found.append(point)
    return found


@pytest.mark.parametrize("errors", [(-2.5, 1.0), (1.0, -2.5)])
def test_worst_signed_error_in_both_orders(errors):
    figures = longloop.worst(points_with(errors))
    assert figures["dc_error_signed_mv"] == -2.5 and figures["dc_error_mv"] == 2.5
    assert figures["runs_1"] == 60 and figures["runs_2"] == 2


@pytest.mark.parametrize("modes", [(1, None), (None, 1)])
def test_worst_mode_of_a_mixed_point_in_both_orders(modes):
    assert longloop.worst(points_with((1.0, 1.0), modes))["mode"] == 0


def test_worst_without_points_fails():
    with pytest.raises(loopbench.BenchError):
        longloop.worst([])
