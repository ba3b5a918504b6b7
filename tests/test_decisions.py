import io
import math
from pathlib import Path

import numpy as np
import pytest

from dldo_sizer import decisions
from dldo_sizer.decisions import DecisionError

CASES = Path(__file__).resolve().parent / "cases"
MODE1 = CASES / "decisions_mode1.dat"
MODE1_ARGS = ["--start", "250n", "--stop", "3450n", "--vdd", "1.8", "--load-current", "@iload[current]"]
U, D = 1, -1


def from_runs(lengths, first=U):
    found, value = [], first
    for length in lengths:
        found += [value] * length
        value = -value
    return found


def limit_cycle(mode, count=32, phase=0, first=U):
    cycle = [first] * mode + [-first] * mode
    return [cycle[(k + phase) % len(cycle)] for k in range(count)]


def square(low, high, high_fraction, period=100e-9, periods=4, first_high=False):
    time, values = [0.0], [high if first_high else low]
    for k in range(periods):
        t0 = k * period
        split = t0 + period * (high_fraction if first_high else 1 - high_fraction)
        first, second = (high, low) if first_high else (low, high)
        time += [split, split, t0 + period]
        values += [first, second, second]
        if k + 1 < periods:
            time.append(t0 + period)
            values.append(first)
    return np.array(time), np.array(values)


def cli(argv):
    out, err = io.StringIO(), io.StringIO()
    code = decisions.main(argv, out, err)
    return code, out.getvalue(), err.getvalue()


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# modes of settled windows

@pytest.mark.parametrize("mode", [1, 2, 3])
@pytest.mark.parametrize("phase", [0, 1, 2])
@pytest.mark.parametrize("first", [U, D])
def test_settled_modes(mode, phase, first):
    window = limit_cycle(mode, phase=phase % (2 * mode), first=first)
    assert decisions.mode(window) == mode
    assert decisions.regulated(window) == 1


def test_run_lengths():
    assert decisions.run_lengths([U, D, U, U, D, U, D, D]) == [1, 1, 2, 1, 1, 2]
    assert decisions.run_lengths([D]) == [1]


@pytest.mark.parametrize("pattern", [[1, 1, 2, 1, 1, 2], [2, 1, 1, 2, 1, 1], [1, 2], [2, 1]])
def test_mixed_runs_fail(pattern):
    window = from_runs(pattern * 8)[:32]
    with pytest.raises(DecisionError, match="mixed lengths"):
        decisions.mode(window)


def test_mixed_message_names_runs():
    window = from_runs([1, 1, 2, 1, 1, 2] * 5)[:32]
    with pytest.raises(DecisionError, match=r"mixed lengths 1 2 1 1 2 1 1 2"):
        decisions.mode(window)


# transient and closing runs

def test_opening_run_of_five_fails():
    window = from_runs([5] + [1] * 27)
    with pytest.raises(DecisionError, match="opens with a run of 5"):
        decisions.mode(window)


def test_opening_run_of_four_passes():
    assert decisions.mode(from_runs([4] + [1] * 28)) == 1
    assert decisions.mode(from_runs([4] + [2] * 14, first=D)) == 2


def test_closing_run_longer_than_mode_fails():
    with pytest.raises(DecisionError, match="closes with a run of 2"):
        decisions.mode(from_runs([1] * 30 + [2]))
    with pytest.raises(DecisionError, match="closes with a run of 3"):
        decisions.mode(from_runs([2] * 14 + [3]))
    assert decisions.mode(from_runs([1] + [2] * 15 + [1])) == 2
    assert decisions.mode(from_runs([2] * 15 + [2])) == 2


def test_slew_from_distant_preset():
    run = [U] * 20 + limit_cycle(1, count=60, first=D)
    with pytest.raises(DecisionError, match="opens with a run of 20.*slewing"):
        decisions.mode(run[:32])

    reversal = run.index(D)
    settled = run[reversal + 16:reversal + 16 + 32]
    assert len(settled) == 32
    assert decisions.mode(settled) == 1


# windows that give no mode

@pytest.mark.parametrize("value, state", [(U, "high"), (D, "low")])
def test_no_regulation(value, state):
    window = [value] * 32
    assert decisions.regulated(window) == 0
    with pytest.raises(DecisionError, match=rf"stays {state}.*regulated = 0"):
        decisions.mode(window)


@pytest.mark.parametrize("lengths", [[3, 3], [1, 2, 1], [2, 3], [4, 1, 1]])
def test_too_few_complete_runs(lengths):
    with pytest.raises(DecisionError, match="complete runs"):
        decisions.mode(from_runs(lengths))


def test_two_complete_runs_pass():
    assert decisions.mode(from_runs([1, 3, 3, 1])) == 3


@pytest.mark.parametrize("bad", [[], [U, 0, D], [U, 2, D], [U, True, D], [U, math.nan, D], [U, "1"], 5])
def test_bad_decisions_fail(bad):
    with pytest.raises(DecisionError):
        decisions.mode(bad)


def test_numpy_decisions():
    assert decisions.mode(np.array(limit_cycle(2))) == 2


# ripple and DC error

def test_symmetric_square():
    time, vout = square(0.79, 0.81, 0.5)
    assert decisions.ripple_mv(time, vout, 0, 400e-9) == pytest.approx(20.0, abs=1e-9)
    assert decisions.dc_error_mv(time, vout, 0, 400e-9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first_high", [False, True])
def test_asymmetric_square_above_vref(first_high):
    # 0.78 V for a quarter and 0.83 V for three quarters: mean 0.8175 V
    time, vout = square(0.78, 0.83, 0.75, first_high=first_high)
    assert decisions.ripple_mv(time, vout, 0, 400e-9) == pytest.approx(50.0, abs=0.01)
    assert decisions.dc_error_mv(time, vout, 0, 400e-9) == pytest.approx(17.5, abs=0.01)


@pytest.mark.parametrize("first_high", [False, True])
def test_asymmetric_square_below_vref(first_high):
    # 0.82 V for a quarter and 0.77 V for three quarters: mean 0.7825 V
    time, vout = square(0.77, 0.82, 0.25, first_high=first_high)
    assert decisions.ripple_mv(time, vout, 0, 400e-9) == pytest.approx(50.0, abs=0.01)
    assert decisions.dc_error_mv(time, vout, 0, 400e-9) == pytest.approx(-17.5, abs=0.01)


def test_vref_argument():
    time, vout = square(0.59, 0.61, 0.5)
    assert decisions.dc_error_mv(time, vout, 0, 400e-9, vref=0.6) == pytest.approx(0.0, abs=1e-9)
    assert decisions.dc_error_mv(time, vout, 0, 400e-9) == pytest.approx(-200.0, abs=1e-9)


def test_non_uniform_steps():
    # dense in the high phase, sparse in the low one: a plain mean of the points reads near 0.83 V
    time = np.concatenate(([0.0, 25e-9, 25e-9], np.linspace(25e-9, 100e-9, 200)[1:]))
    vout = np.concatenate(([0.78, 0.78], np.full(200, 0.83)))
    assert np.mean(vout) > 0.829
    assert decisions.dc_error_mv(time, vout, 0, 100e-9) == pytest.approx(17.5, abs=0.01)


def test_non_uniform_ramp():
    time = np.array([0.0, 1e-9, 2e-9, 10e-9, 50e-9, 51e-9, 100e-9])
    vout = 0.78 + 0.04 * time / 100e-9
    assert decisions.dc_error_mv(time, vout, 0, 100e-9) == pytest.approx(0.0, abs=1e-9)
    assert decisions.ripple_mv(time, vout, 0, 100e-9) == pytest.approx(40.0, abs=1e-9)


def test_window_between_points():
    time = np.array([0.0, 10e-9, 30e-9, 70e-9, 100e-9])
    vout = 0.78 + 0.04 * time / 100e-9
    assert decisions.dc_error_mv(time, vout, 5e-9, 85e-9) == pytest.approx(0.4 * 45 - 20, abs=1e-9)
    assert decisions.ripple_mv(time, vout, 5e-9, 85e-9) == pytest.approx(0.4 * 80, abs=1e-9)


@pytest.mark.parametrize("vout", [[0.80, 0.83, 0.80, 0.77, 0.80], [0.80, 0.77, 0.80, 0.83, 0.80],
                                  [0.83, 0.80, 0.80, 0.80, 0.77], [0.77, 0.80, 0.80, 0.80, 0.83]])
def test_ripple_either_order(vout):
    time = np.linspace(0, 40e-9, 5)
    assert decisions.ripple_mv(time, vout, 0, 40e-9) == pytest.approx(60.0, abs=1e-9)


# IQ

def constant(value, count=50):
    return np.full(count, value)


TIME = np.linspace(0, 1e-6, 50)


def test_iq_ngspice_convention():
    iq = decisions.iq_ua(TIME, constant(-2.01e-3), constant(-7.2e-6), 2e-3, 0, 1e-6)
    assert iq == pytest.approx(17.2, abs=1e-6)


def test_iq_supplies_either_order():
    first = decisions.iq_ua(TIME, constant(-2.01e-3), constant(-7.2e-6), constant(2e-3), 0, 1e-6)
    second = decisions.iq_ua(TIME, constant(-7.2e-6), constant(-2.01e-3), constant(2e-3), 0, 1e-6)
    assert first == pytest.approx(second, abs=1e-9)
    assert first == pytest.approx(17.2, abs=1e-6)


def test_iq_delivered_convention():
    iq = decisions.iq_ua(TIME, constant(2.01e-3), constant(7.2e-6), 2e-3, 0, 1e-6, convention="delivered")
    assert iq == pytest.approx(17.2, abs=1e-6)


def test_iq_added_current():
    iq = decisions.iq_ua(TIME, constant(-2.01e-3), constant(-7.2e-6), 2e-3, 0, 1e-6, added=3e-6)
    assert iq == pytest.approx(20.2, abs=1e-6)
    with pytest.raises(DecisionError, match="added current"):
        decisions.iq_ua(TIME, constant(-2.01e-3), constant(-7.2e-6), 2e-3, 0, 1e-6, added=-3e-6)


def test_iq_wrong_convention_fails():
    with pytest.raises(DecisionError, match="below zero.*'delivered'"):
        decisions.iq_ua(TIME, constant(-2.01e-3), constant(-7.2e-6), 2e-3, 0, 1e-6, convention="delivered")
    with pytest.raises(DecisionError, match="unknown sign convention"):
        decisions.iq_ua(TIME, constant(-2.01e-3), constant(-7.2e-6), 2e-3, 0, 1e-6, convention="positive")


def test_iq_time_average():
    # VDD draws 4 uA for 60 ns and 12 uA for 40 ns of each 100 ns, on uneven steps
    time, idd = square(4e-6, 12e-6, 0.4, periods=10)
    vin = np.full(len(time), -2.01e-3)
    iq = decisions.iq_ua(time, vin, -idd, 2e-3, 0, 1e-6)
    assert iq == pytest.approx(10 + 7.2, abs=1e-6)


# decisions from a waveform

def test_rising_edges():
    time = np.array([0, 10, 20, 30, 40, 50, 60]) * 1e-9
    clock = np.array([0, 1.8, 1.8, 0, 0, 0.9, 1.8])
    assert decisions.rising_edges(time, clock, 1.8) == pytest.approx([5e-9, 50e-9])


def test_sample_thresholds():
    time = np.arange(6) * 1e-9
    up = np.array([0.0, 1.8, 0.71, 1.09, 0.2, 1.6])
    assert decisions.sample_decisions(time, up, time, 1.8) == [D, U, D, U, D, U]


@pytest.mark.parametrize("value", [0.73, 1.07, 0.9])
def test_undecided_sample_fails(value):
    time = np.arange(3) * 1e-9
    up = np.array([0.0, value, 1.8])
    with pytest.raises(DecisionError, match="undecided"):
        decisions.sample_decisions(time, up, time, 1.8)


def test_sample_between_points():
    time = np.array([0.0, 10e-9])
    up = np.array([0.0, 1.8])
    assert decisions.sample_decisions(time, up, [2e-9, 8e-9], 1.8) == [D, U]
    with pytest.raises(DecisionError, match="undecided"):
        decisions.sample_decisions(time, up, [5e-9], 1.8)


@pytest.mark.parametrize("instants", [[-1e-9, 2e-9], [2e-9, 11e-9], [], [3e-9, 2e-9], [2e-9, math.nan]])
def test_bad_sampling_instants(instants):
    with pytest.raises(DecisionError):
        decisions.sample_decisions([0.0, 10e-9], [0.0, 0.0], instants, 1.8)


# bad waveforms and windows

@pytest.mark.parametrize("start, stop, message", [
    (-1e-9, 50e-9, "outside the data"),
    (0, 101e-9, "outside the data"),
    (60e-9, 50e-9, "not after it"),
    (50e-9, 50e-9, "not after it"),
    (math.nan, 50e-9, "not a finite number"),
    (0, 20e-9, "fewer than 2"),
])
def test_bad_windows(start, stop, message):
    time = np.array([0.0, 10e-9, 30e-9, 70e-9, 100e-9])
    vout = np.full(5, 0.8)
    with pytest.raises(DecisionError, match=message):
        decisions.ripple_mv(time, vout, start, stop)
    with pytest.raises(DecisionError, match=message):
        decisions.dc_error_mv(time, vout, start, stop)


@pytest.mark.parametrize("time, vout, message", [
    ([0, 1e-9, 2e-9, 1.5e-9, 4e-9], [0.8] * 5, "backwards"),
    ([0, 1e-9, math.nan, 3e-9, 4e-9], [0.8] * 5, "time point 2"),
    ([0, 1e-9, 2e-9, 3e-9, 4e-9], [0.8, 0.8, math.nan, 0.8, 0.8], "VOUT is nan"),
    ([0, 1e-9, 2e-9, 3e-9, 4e-9], [0.8, 0.8, math.inf, 0.8, 0.8], "VOUT is inf"),
    ([0, 1e-9, 2e-9, 3e-9], [0.8] * 5, "holds 4 points"),
    ([0], [0.8], "fewer than 2"),
    ([0, 1e-9, 2e-9, 3e-9, 4e-9], ["a"] * 5, "not numbers"),
])
def test_bad_waveforms(time, vout, message):
    with pytest.raises(DecisionError, match=message):
        decisions.ripple_mv(time, vout, 0, 4e-9)


# wrdata files

def test_read_ngspice_file():
    table = decisions.read_wrdata(MODE1)
    assert list(table) == ["time", "v(clk)", "v(up)", "v(vout)", "i(vin)", "i(vdd)", "@iload[current]"]
    steps = np.diff(table["time"])
    assert steps.max() > 10 * steps.min()


def test_read_paired_columns():
    table = decisions.read_wrdata(CASES / "decisions_paired.dat")
    assert list(table) == ["time", "v(vout)", "i(vin)"]
    assert table["i(vin)"] == pytest.approx([-2e-3, -2.1e-3, -2e-3])


@pytest.mark.parametrize("name, message", [
    ("decisions_missing.dat", "missing"),
    ("decisions_garbled.dat", "line 3 is garbled"),
    ("decisions_short_line.dat", "line 3 is garbled: 2 columns"),
    ("decisions_nan.dat", "line 3 holds a value that is not finite"),
    ("decisions_backwards.dat", "backwards at line 4"),
    ("decisions_no_names.dat", "wr_vecnames"),
    ("decisions_one_row.dat", "1 rows"),
    ("decisions_paired_skew.dat", "time columns that differ"),
    ("decisions_mode1.sp", "wr_vecnames"),
])
def test_bad_files(name, message):
    with pytest.raises(DecisionError, match=message):
        decisions.read_wrdata(CASES / name)


def test_unknown_column():
    with pytest.raises(DecisionError, match="no column 'v\\(out\\)'"):
        decisions.column(decisions.read_wrdata(MODE1), "v(out)")


# loop bench figures

def test_measure_ngspice_window():
    figures = decisions.measure(decisions.read_wrdata(MODE1), 250e-9, 3450e-9, 1.8,
                                load_current="@iload[current]")
    assert figures["decisions"] == 32
    assert figures["mode"] == 1
    assert figures["regulated"] == 1
    assert figures["ripple_mv"] == pytest.approx(20.0, abs=1e-6)
    assert figures["dc_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["iq_ua"] == pytest.approx(10 + 7.2, abs=1e-6)


def test_measure_wrong_period_count():
    with pytest.raises(DecisionError, match="holds 31 rising CLK edges, not 32"):
        decisions.measure(decisions.read_wrdata(MODE1), 350e-9, 3450e-9, 1.8, load_current="@iload[current]")


def test_measure_coarse_data_fails():
    table = {name: values[::8] for name, values in decisions.read_wrdata(MODE1).items()}
    with pytest.raises(DecisionError, match="fewer than 10 a period"):
        decisions.measure(table, 250e-9, 3450e-9, 1.8, load_current="@iload[current]")


def test_measure_delay_outside_period():
    with pytest.raises(DecisionError, match="sampling delay"):
        decisions.measure(decisions.read_wrdata(MODE1), 250e-9, 3450e-9, 1.8, delay=120e-9,
                          load_current="@iload[current]")


def test_measure_reports_no_regulation():
    table = dict(decisions.read_wrdata(MODE1))
    table["v(up)"] = np.full(len(table["time"]), 1.8)
    with pytest.raises(DecisionError, match="regulated = 0") as failure:
        decisions.measure(table, 250e-9, 3450e-9, 1.8, load_current="@iload[current]")
    assert failure.value.figures["regulated"] == 0
    assert "mode" not in failure.value.figures


# command line

def test_cli_mode1():
    code, out, err = cli([str(MODE1)] + MODE1_ARGS)
    assert code == 0 and err == ""
    figures = printed(out)
    assert figures["mode"] == 1
    assert figures["ripple_mv"] == pytest.approx(20.0, abs=1e-4)
    assert figures["iq_ua"] == pytest.approx(17.2, abs=1e-4)


def test_cli_constant_load_and_added_current():
    code, out, _ = cli([str(MODE1)] + MODE1_ARGS[:-2] + ["--load-current", "2m", "--added-current", "3u"])
    assert code == 0
    assert printed(out)["iq_ua"] == pytest.approx(20.2, abs=1e-4)


def test_cli_vdd_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    code, out, _ = cli([str(MODE1), "--start", "250n", "--stop", "3450n", "--load-current", "@iload[current]"])
    assert code == 0 and printed(out)["mode"] == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    code, _, err = cli([str(MODE1), "--start", "250n", "--stop", "3450n"])
    assert code == 1 and "SIGNOFF_VDD" in err


@pytest.mark.parametrize("argv, message", [
    ([str(CASES / "decisions_missing.dat")] + MODE1_ARGS, "missing"),
    ([str(CASES / "decisions_garbled.dat")] + MODE1_ARGS, "garbled"),
    ([str(MODE1)] + MODE1_ARGS[:3] + ["9u"] + MODE1_ARGS[4:], "outside the data"),
    ([str(MODE1)] + MODE1_ARGS[:1] + ["soon"] + MODE1_ARGS[2:], "not a number"),
    ([str(MODE1)] + MODE1_ARGS + ["--periods", "30"], "not 30"),
    ([str(MODE1)] + MODE1_ARGS + ["--vout", "v(out)"], "no column"),
    ([str(MODE1)] + MODE1_ARGS + ["--convention", "positive"], "invalid choice"),
    ([str(MODE1)], "required"),
])
def test_cli_failures(argv, message):
    code, out, err = cli(argv)
    assert code == 1
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("error: decisions: ")
    assert message in err


def test_cli_prints_regulated_before_failing(tmp_path):
    text = MODE1.read_text().splitlines()
    names = text[0].split()
    up = names.index("v(up)")
    rows = []
    for line in text[1:]:
        words = line.split()
        words[up] = "1.8"
        rows.append(" ".join(words))
    flat = tmp_path / "flat.dat"
    flat.write_text("\n".join([text[0]] + rows) + "\n")
    code, out, err = cli([str(flat)] + MODE1_ARGS)
    assert code == 1
    assert printed(out)["regulated"] == 0
    assert "mode" not in printed(out)
    assert "regulated = 0" in err and len(err.splitlines()) == 1
