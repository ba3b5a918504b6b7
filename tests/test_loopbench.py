import re
from pathlib import Path

import numpy as np
import pytest

from dldo_sizer import loopbench as bench
from dldo_sizer.sizing import load_design

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells" / "dldo_core.spice"
SIZES = load_design(keys=bench.KEYS)
TIMING = {"gate_delay_rise": 3.525e-9, "gate_delay_fall": 3.376e-9, "gate_rise": 0.5748e-9,
          "gate_fall": 0.2836e-9}

# the echo lines of a trim search at tt on the schematic-level core (a probe run on a24d99a)
TRIM_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
trim threshold 0 -0.00117188
trim threshold 31 -0.0385156
trim threshold -1 0.000121875
trim threshold -2 0.00134375
trim threshold 0 -0.00117188
"""


def trim_text(lines):
    return "\n".join(f"trim threshold {code} {threshold}" for code, threshold in lines) + "\n"


# register for d_cosim

def test_wrapper_has_scalar_ports_in_order():
    text, inputs, outputs = bench.wrapper(SIZES)
    assert inputs[:4] == ["clk", "up", "rst_n", "mode"]
    assert len(inputs) == 4 + SIZES["coarse_bits"].bit_length()
    assert outputs[0] == "gf_n_0" and outputs[SIZES["fine_bits"]] == "gc_n_0"
    assert len(outputs) == SIZES["fine_bits"] + SIZES["coarse_bits"]
    # a vector is written most significant first, so bit 0 closes the concatenation
    fine = re.search(r"\.GF_N\(\{([^}]*)\}\)", text).group(1).split(", ")
    assert fine[-1] == "gf_n_0" and fine[0] == f"gf_n_{SIZES['fine_bits'] - 1}"
    assert "[" not in "".join(line for line in text.splitlines() if "wire" in line)


def test_unit_delay_by_hand():
    # mean delay 3.4505 ns, less 10 ps of the adc_bridge and half of the mean linear ramp (0.5365 ns)
    assert bench.unit_delay(TIMING) == pytest.approx(3.4505e-9 - 10e-12 - 0.5365e-9 / 2, abs=1e-13)


def test_unit_delay_that_leaves_nothing_fails():
    short = dict(TIMING, gate_delay_rise=0.2e-9, gate_delay_fall=0.2e-9)
    with pytest.raises(bench.BenchError):
        bench.unit_delay(short)


# trim search

def test_trim_picks_the_threshold_nearest_vref():
    assert bench.parse_trim(TRIM_LOG, SIZES) == (-1, pytest.approx(0.000121875))


@pytest.mark.parametrize("order", [1, -1])
def test_trim_least_of_unequal_thresholds_in_both_orders(order):
    lines = [(0, -1.17e-3), (31, -38.5e-3)]
    near = [(-1, 0.5e-3 * order), (-2, -0.4e-3 * order), (0, -1.17e-3)]
    code, threshold = bench.parse_trim(trim_text(lines + near), SIZES)
    assert (code, threshold) == (-2, pytest.approx(-0.4e-3 * order))
    code, _ = bench.parse_trim(trim_text(lines + [near[1], near[0], near[2]]), SIZES)
    assert code == -2


def test_trim_threshold_just_inside_and_past_the_searched_span():
    def lines(th0):
        gain = (-30e-3 - th0) / 31
        code = round(-th0 / gain)
        return [(0, th0), (31, -30e-3), (code, th0 + gain * code), (code - 1, th0 + gain * (code - 1)),
                (code + 1, th0 + gain * (code + 1))]

    inside = bench.TRIM_SPAN - 2 * bench.TRIM_RESOLUTION
    assert bench.parse_trim(trim_text(lines(inside)), SIZES)[0] != 0
    with pytest.raises(bench.BenchError):
        bench.parse_trim(trim_text(lines(bench.TRIM_SPAN - bench.TRIM_RESOLUTION / 2)), SIZES)


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_offset_beyond_the_range_takes_the_full_code(sign):
    gain = -30e-3 / 31
    th0 = -63e-3 * sign
    full = -31 * sign
    rest = th0 + gain * full
    lines = [(0, th0), (31, th0 + gain * 31), (full, rest), (full, rest), (full, rest)]
    code, threshold = bench.parse_trim(trim_text(lines), SIZES)
    assert code == full
    assert threshold == pytest.approx(rest)
    assert abs(threshold) > 30e-3


def test_trim_near_threshold_just_inside_and_past_its_bracket():
    base = [(0, -1.17e-3), (31, -38.5e-3), (-1, 0.1e-3), (-2, 1.4e-3), (0, -1.17e-3)]
    gain = (-38.5e-3 + 1.17e-3) / 31
    guess = -1.17e-3 + gain * -1
    inside = list(base)
    inside[2] = (-1, guess + bench.TRIM_NEAR - 2 * bench.TRIM_RESOLUTION)
    bench.parse_trim(trim_text(inside), SIZES)
    past = list(base)
    past[2] = (-1, guess + bench.TRIM_NEAR - bench.TRIM_RESOLUTION / 2)
    with pytest.raises(bench.BenchError):
        bench.parse_trim(trim_text(past), SIZES)


@pytest.mark.parametrize("text", [
    "",
    TRIM_LOG.replace("trim threshold -2 0.00134375\n", ""),
    TRIM_LOG + "trim threshold 1 0.002\n",
    TRIM_LOG.replace("-0.00117188\ntrim threshold 31", "nan\ntrim threshold 31"),
    TRIM_LOG.replace("trim threshold 31 -0.0385156", "trim threshold 31 -0.00117188"),
    TRIM_LOG.replace("trim threshold -1 0.000121875", "trim threshold -1 0.004"),
    TRIM_LOG + "trim undecided -1 0.0001 0.88\n",
    TRIM_LOG.replace("trim threshold 0 -0.00117188\ntrim threshold 31", "trim threshold 0\ntrim threshold 31"),
])
def test_bad_trim_log_fails(text):
    with pytest.raises((bench.BenchError, ValueError)):
        bench.parse_trim(text, SIZES)


def test_trim_lines_are_sign_and_magnitude():
    lines = bench.trim_lines(SIZES, -5, 1.8).splitlines()
    levels = [float(line.split()[-1]) for line in lines]
    assert levels == [1.8, 0.0, 1.8, 0.0, 0.0, 1.8]
    assert [float(line.split()[-1]) for line in bench.trim_lines(SIZES, 6, 1.6).splitlines()] == \
        [0.0, 1.6, 1.6, 0.0, 0.0, 0.0]


# schedule

def test_light_run_holds_four_points_a_quarter_unit_apart_at_both_capacitances():
    found = bench.segments("tt", 0.1e-3, SIZES)
    assert [segment.cuser for segment in found] == [0.0, pytest.approx(SIZES["max_load_cap_pf"] * 1e-12)]
    for segment in found:
        loads = [point.iload for point in segment.points]
        unit = bench.unit_current(bench.plant("tt", SIZES, segment.cuser))
        assert len(loads) == 4 and loads[0] == pytest.approx(0.1e-3)
        assert [b - a for a, b in zip(loads, loads[1:])] == [pytest.approx(unit / 4)] * 3
        starts = [point.start_edge for point in segment.points]
        assert starts[0] >= bench.REGULATE_EDGE + bench.SETTLE
        assert [b - a for a, b in zip(starts, starts[1:])] == [bench.SETTLE + bench.READ] * 3
        assert all(point.predicted_mode >= 0 for point in segment.points)


def test_heavy_run_holds_the_row_load_and_one_unit_below():
    (segment,) = bench.segments("fast_hot", 2e-3, SIZES)
    unit = bench.unit_current(bench.plant("fast_hot", SIZES, 0.0))
    assert [point.iload for point in segment.points] == [pytest.approx(2e-3), pytest.approx(2e-3 - unit)]
    assert segment.cuser == 0.0


@pytest.mark.parametrize("iload", [0.5e-3, 0.0, 2.1e-3])
def test_other_load_fails(iload):
    with pytest.raises(bench.BenchError):
        bench.segments("tt", iload, SIZES)


def test_unknown_corner_fails():
    with pytest.raises(bench.BenchError):
        bench.segments("nokit_corner", 0.1e-3, SIZES)


def test_preset_lies_near_the_predicted_code():
    model = bench.plant("tt", SIZES, 0.0)
    coarse, distance = bench.preset_for(model, 2e-3)
    assert 0 <= coarse <= SIZES["coarse_bits"]
    assert distance <= SIZES["coarse_ratio"] // 2 + 1


def test_preset_near_a_code_by_hand():
    model = bench.plant("slow_cold", SIZES, 0.0)
    # 456 = 13 * 33 + 27, and the preset loads the fine section at 25
    assert bench.preset_near(model, 456) == (33, 2)
    assert bench.preset_near(model, 0) == (0, 25)


def test_threshold_below_vref_needs_fewer_units():
    (plain,) = bench.segments("tt", 2e-3, SIZES)
    (low,) = bench.segments("tt", 2e-3, SIZES, offset=-25e-3)
    assert low.model.offset == -25e-3 and plain.model.offset == 0.0
    code = bench.sampled.simulate(plain.model, [2e-3]).codes[0].mean()
    lower = bench.sampled.simulate(low.model, [2e-3]).codes[0].mean()
    # a unit passes more current at 0.775 V than at 0.8 V, so the balance lies several coarse units lower
    assert lower < code - 2 * SIZES["coarse_ratio"]


def test_moved_segment_keeps_its_loads_and_opens_after_the_new_slew():
    (segment,) = bench.segments("tt", 2e-3, SIZES)
    again = bench.moved(segment, 100)
    assert [point.iload for point in again.points] == [point.iload for point in segment.points]
    preset, distance = bench.preset_near(segment.model, 100)
    assert again.preset == preset
    assert again.points[0].start_edge == bench.REGULATE_EDGE + distance + bench.SLEW_MARGIN + bench.SETTLE
    assert again.points[1].start_edge - again.points[0].start_edge == bench.SETTLE + bench.READ


def test_settling_just_in_time_and_one_period_late():
    (segment,) = bench.segments("tt", 2e-3, SIZES)
    latest = bench.edge(segment.points[0].start_edge - bench.SETTLE)
    assert bench.settles_in_time(segment, latest)
    assert bench.settles_in_time(segment, latest - bench.PERIOD)
    assert not bench.settles_in_time(segment, latest + bench.PERIOD)
    assert not bench.settles_in_time(segment, None)


def test_reversal_code_reads_the_code_before_the_edge():
    time = np.array([0.0, 100e-9, 198.9e-9, 199.5e-9, 300e-9])
    table = {"time": time, "v(code)": np.array([40.0, 40.0, 41.0, 42.0, 42.0])}
    assert bench.reversal_code(table, 200e-9) == 41


def test_every_digital_input_gets_an_edge_after_time_zero():
    for value in (0, 1):
        wave = bench.digital_wave(bench.initial_changes(value), 0, 1.8).split()
        times = [float(word[:-1]) * 1e-9 for word in wave[0::2]]
        levels = [float(word) for word in wave[1::2]]
        assert levels[-1] == 1.8 * value
        assert any(time > 0 and a != b for time, a, b in zip(times[1:], levels, levels[1:]))


def test_load_steps_inside_the_loop_between_windows():
    (segment, _) = bench.segments("tt", 0.1e-3, SIZES)
    words = bench.load_wave(segment).split()
    times = [float(word[:-1]) * 1e-9 for word in words[0::2]]
    loads = [float(word) for word in words[1::2]]
    assert times == sorted(times)
    for previous, point in zip(segment.points, segment.points[1:]):
        read_end = bench.edge(previous.start_edge + bench.READ)
        step = next(time for time, a, b in zip(times[1:], loads, loads[1:]) if b == pytest.approx(point.iload)
                    and a != b)
        # after the last edge of the window before, and a whole settling time before the next
        assert read_end - bench.WINDOW_LEAD < step < bench.edge(point.start_edge - bench.SETTLE + 1)


# decks

def test_connections_cover_the_core_ports():
    pins = bench.core_ports(CORE)
    connect = bench.connections(SIZES, pins)
    assert sorted(connect) == sorted(pins)


def test_loop_deck_fills_every_field(tmp_path):
    (segment, _) = bench.segments("tt", 0.1e-3, SIZES)
    _, inputs, outputs = bench.wrapper(SIZES)
    deck = bench.loop_deck(SIZES, "header.spice", str(CORE), segment, tmp_path / "ctrl_cosim.vvp", inputs, outputs,
                           -1, TIMING, 1.8, "data.txt")
    assert "@" not in deck
    assert deck.count("to_gate\n") + deck.rstrip().count("to_gate") >= 3
    bridges = [line for line in deck.splitlines() if line.startswith("adac")]
    assert all(len(line.split("]")[0].split()) <= 33 for line in bridges)
    assert sum(len(line.split("]")[0].split()) - 1 for line in bridges) == len(outputs)
    assert "sim_args=[\"ctrl_cosim.vvp\"]" in deck
    assert re.search(r"^xcore .*dldo_core$", deck, re.MULTILINE | re.DOTALL)


def test_trim_deck_fills_every_field():
    deck = bench.trim_deck(SIZES, "header.spice", str(CORE))
    assert "@" not in deck
    assert "option temp=27" in deck
    assert deck.index("xcore") < deck.index("vinput")
    # a transient ends at a decision only with the comparator's own set line of that side high
    assert "stop when v(up) > 1.35 when v(xcore.xcmp_seta) > 0.9" in deck
    assert "stop when v(up) < 0.45 when v(xcore.xcmp_setb) > 0.9" in deck


def test_deck_with_a_missing_core_fails(tmp_path):
    other = tmp_path / "core.spice"
    other.write_text(".subckt nokit_core A B\n.ends\n")
    with pytest.raises(Exception):
        bench.trim_deck(SIZES, "header.spice", str(other))


def test_code_expression_counts_units_on():
    text = bench.code_expression(SIZES)
    assert text.count("v(gf") == SIZES["fine_bits"] and text.count("v(gc") == SIZES["coarse_bits"]
    total = SIZES["fine_bits"] + SIZES["coarse_ratio"] * SIZES["coarse_bits"]
    # every line high (every unit off) gives 0, every line low gives the total
    high = eval(text.replace("{vdd}", "1.8").replace("v(gf", "g(").replace("v(gc", "g("), {"g": lambda k: 1.8})
    low = eval(text.replace("{vdd}", "1.8").replace("v(gf", "g(").replace("v(gc", "g("), {"g": lambda k: 0.0})
    assert high == pytest.approx(0.0) and low == pytest.approx(total)


def test_missing_register_views_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.register_sources(tmp_path)


def test_load_corners_lie_off_the_clock_corners():
    for segment in bench.segments("tt", 0.1e-3, SIZES) + bench.segments("tt", 2e-3, SIZES):
        words = bench.load_wave(segment).split()
        times = [float(word[:-1]) * 1e-9 for word in words[0::2]][1:]
        clock = []
        for index in range(segment.stop_edge + 1):
            rise = bench.edge(index)
            clock += [rise - bench.EDGE / 2, rise + bench.EDGE / 2, rise + bench.PERIOD / 2 - bench.EDGE / 2,
                      rise + bench.PERIOD / 2 + bench.EDGE / 2]
        assert min(abs(time - corner) for time in times for corner in clock) > 1e-9


def test_unfilled_template_field_fails():
    with pytest.raises(bench.BenchError, match="fields left unfilled"):
        bench.fill(bench.LOOP, {"header": "header.spice"})


# sampled model at the bench's points, the hand check of the beta1 fault

def test_prediction_of_the_design_is_mode_1_everywhere(capsys):
    assert bench.main(["--predict"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 9
    assert sum(line.count(" mode 1 ") for line in lines) == 30
    assert " mode 2 " not in "\n".join(lines)


def test_prediction_with_one_aux_unit_is_mode_2_with_the_same_ripple(tmp_path, capsys):
    design = ROOT / "design" / "dldo.toml"
    patched = tmp_path / "dldo.toml"
    patched.write_text(design.read_text().replace("\nbeta = 2\n", "\nbeta = 1\n"))
    assert bench.main(["--predict", "--sizes", str(patched)]) == 0
    one = capsys.readouterr().out.splitlines()
    assert bench.main(["--predict"]) == 0
    two = capsys.readouterr().out.splitlines()
    assert sum(line.count(" mode 2 ") for line in one) == 30
    assert [line.replace(" mode 2 ", " mode 1 ") for line in one] == two


def test_prediction_of_a_garbled_design_fails(tmp_path, capsys):
    garbled = tmp_path / "dldo.toml"
    garbled.write_text("beta = [\n")
    assert bench.main(["--predict", "--sizes", str(garbled)]) == 2
    assert "error: loopbench" in capsys.readouterr().err


STOPPED = """trim threshold -3 -0.000103673
Note: Simulation executed from .control section
2 : condition met: stop  when v(up) < 0.45 when v(xcore.xcmp_setb) > 0.9
doAnalyses: pause requested

tran simulation interrupted
"""


def test_a_stop_of_the_deck_is_not_a_failure():
    assert bench.unexpected_stop(STOPPED, stops=True) is None


@pytest.mark.parametrize("log, stops", [
    (STOPPED, False),
    ("trim threshold 0 0.001\ntran simulation interrupted\n", True),
    (STOPPED + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", True),
    (STOPPED + "Error: v(xcore.xcmp_nothere): no such node\n", True),
])
def test_other_ends_of_a_transient_fail(log, stops):
    assert bench.unexpected_stop(log, stops) is not None


def test_trim_run_with_an_interruption_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "trim threshold 0 0.001\n"
        stderr = "tran simulation interrupted\n"

    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(bench.BenchError, match="simulation interrupted"):
        bench.run_ngspice("* deck\n", tmp_path, "trim", stops=True)


def test_signoff_point(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_ILOAD", "2m")
    assert bench.signoff_point("loopbench") == ("tt", 1.8, 2e-3)
    assert bench.signoff_point("loopdense", load=False) == ("tt", 1.8, None)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    assert bench.signoff_point("loopbench") is None
    monkeypatch.delenv("SIGNOFF_VDD")
    assert bench.signoff_point("loopdense", load=False) is None
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err
