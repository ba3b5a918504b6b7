import numpy as np
import pytest

from dldo_sizer import decisions, loadstep as step, loopbench
from dldo_sizer.loopbench import BenchError, PERIOD
from dldo_sizer.sizing import load_design

SIZES = load_design(keys=loopbench.KEYS)
VDD = 1.8
RESOLUTION = 0.5e-9


def waveform(ups, vout=None):
    """Table of a transient with one period per decision: CLK rises at (n + 1/2) T, UP settles 5 ns after the
    edge to the decision, VOUT is 0.8 V unless a function of time is given."""
    count = len(ups) + 1
    time = np.arange(0, count * PERIOD, RESOLUTION)
    phase = (time - PERIOD / 2) % PERIOD
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    clock[time < PERIOD / 2] = 0.0
    index = np.floor((time - PERIOD / 2 - 5e-9) / PERIOD).astype(int)
    up = np.where(index >= 0, np.array(list(ups) + [ups[-1]])[np.clip(index, 0, len(ups))], 0)
    up = np.where(up > 0, VDD, 0.0)
    level = np.full(len(time), 0.8) if vout is None else vout(time)
    return {"time": time, "v(clk)": clock, "v(up)": up, "v(vout)": level}


def edge_of(n):
    return PERIOD / 2 + n * PERIOD


# droop and overshoot

def dip(at, depth):
    return lambda time: 0.8 - depth * np.exp(-((time - at) / 20e-9) ** 2)


def test_droop_reads_the_lowest_vout_after_the_step():
    table = waveform([1, -1] * 10, dip(edge_of(8), 0.1))
    assert step.droop_mv(table, 0.8, edge_of(5), edge_of(15)) == pytest.approx(100, abs=0.01)


def test_dip_just_before_the_step_is_not_droop():
    table = waveform([1, -1] * 10, dip(edge_of(8), 0.1))
    assert step.droop_mv(table, 0.8, edge_of(8) + 100e-9, edge_of(15)) == pytest.approx(0, abs=1e-6)
    assert step.droop_mv(table, 0.8, edge_of(8) + 1e-9, edge_of(15)) == pytest.approx(100 * np.exp(-1 / 400), abs=0.01)
    assert step.droop_mv(table, 0.8, edge_of(8) - 1e-9, edge_of(15)) == pytest.approx(100, abs=0.01)


def test_droop_ends_at_the_step_down():
    table = waveform([1, -1] * 10, dip(edge_of(12), 0.1))
    assert step.droop_mv(table, 0.8, edge_of(5), edge_of(12) - 100e-9) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.05, 0.12), (0.12, 0.05)])
def test_droop_is_the_deeper_of_two_dips_in_either_order(first, second):
    table = waveform([1, -1] * 10, lambda time: dip(edge_of(6), first)(time) + dip(edge_of(12), second)(time) - 0.8)
    assert step.droop_mv(table, 0.8, edge_of(4), edge_of(16)) == pytest.approx(120, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_overshoot_is_the_higher_of_two_peaks_in_either_order(first, second):
    table = waveform([1, -1] * 10, lambda time: 2.4 - dip(edge_of(6), first)(time) - dip(edge_of(12), second)(time))
    assert step.overshoot_mv(table, 0.8, edge_of(4), edge_of(16)) == pytest.approx(70, abs=0.01)


def test_overshoot_is_measured_from_the_settled_mean():
    table = waveform([1, -1] * 10, lambda time: 1.6 - dip(edge_of(6), 0.05)(time))
    assert step.overshoot_mv(table, 0.797, edge_of(4), edge_of(16)) == pytest.approx(53, abs=0.01)


def test_settled_mean_by_hand():
    table = waveform([1, -1] * 10, lambda time: 0.8 + 0.004 * np.sign(np.sin(2 * np.pi * time / PERIOD)))
    assert step.settled_mean(table, edge_of(2), edge_of(12)) == pytest.approx(0.8, abs=1e-5)


# mode 1 regained

def slewing_then_alternating(slew, alternating):
    return [1] * slew + [-1, 1] * (alternating // 2) + [-1] * (alternating % 2)


def test_regained_at_the_first_window_of_sixteen_alternating_decisions():
    table = waveform([1, -1] * 3 + slewing_then_alternating(10, 20))
    # the last up of the slew opens the alternating window
    assert step.regained(table, VDD, edge_of(5) + 30e-9, edge_of(35)) == pytest.approx(edge_of(15), abs=1e-9)


def test_fifteen_alternating_decisions_do_not_regain():
    ups = [1] * 10 + [-1, 1] * 7 + [1] * 5
    assert step.regained(waveform(ups), VDD, 0.0, edge_of(len(ups) - 1)) is None
    ups = [1] * 10 + [-1, 1] * 7 + [-1] + [-1] * 5
    assert step.regained(waveform(ups), VDD, 0.0, edge_of(len(ups) - 1)) == pytest.approx(edge_of(9), abs=1e-9)


def test_window_that_ends_just_past_the_stop_does_not_regain():
    table = waveform(slewing_then_alternating(10, 30))
    last = 9 + 15
    assert step.regained(table, VDD, 0.0, edge_of(last) + PERIOD / 4 + 1e-9) == pytest.approx(edge_of(9), abs=1e-9)
    assert step.regained(table, VDD, 0.0, edge_of(last) + PERIOD / 4 - 1e-9) is None


def test_alternation_from_before_the_step_does_not_count():
    table = waveform([1, -1] * 10 + [1] * 8 + [-1, 1] * 10)
    found = step.regained(table, VDD, edge_of(20) - 10e-9, edge_of(48))
    assert found == pytest.approx(edge_of(27), abs=1e-9)


# fall across the load edge against I t / 2 C

def ramp_table(start, capacitance):
    # VOUT of a current ramp from 0 to 1.9 mA in 1 ns into the capacitance, then a constant 1.9 mA
    def vout(time):
        t = np.clip(time - start, 0, None)
        inside = 1.9e-3 * np.minimum(t, 1e-9) ** 2 / 2e-9
        after = 1.9e-3 * np.clip(t - 1e-9, 0, None)
        return 0.8 - (inside + after) / capacitance
    table = waveform([1, -1] * 5, vout)
    fine = np.linspace(start - 1e-9, start + 2e-9, 61)
    time = np.union1d(table["time"], fine)
    return {name: np.interp(time, table["time"], values) for name, values in table.items()} | {
        "time": time, "v(vout)": vout(time)}


def test_edge_fall_by_hand():
    # 1.9 mA ramped over 1 ns moves 0.95 pC, which falls 316.7 mV on 3 pF
    start = edge_of(4) + 30e-9
    measured, hand = step.edge_fall(ramp_table(start, 3e-12), start, 1.9e-3, 3e-12)
    assert hand == pytest.approx(316.67, abs=0.01)
    assert measured == pytest.approx(hand, rel=1e-3)


def test_edge_fall_sees_a_factor_of_two():
    start = edge_of(4) + 30e-9
    measured, hand = step.edge_fall(ramp_table(start, 1.5e-12), start, 1.9e-3, 3e-12)
    assert measured / hand == pytest.approx(2, rel=1e-3)


def test_edge_fall_past_the_data_fails():
    table = waveform([1, -1] * 5)
    with pytest.raises(decisions.DecisionError, match="outside the data"):
        step.edge_fall(table, table["time"][-1] - 0.5e-9, 1.9e-3, 3e-12)


def test_sink_gets_its_compliance():
    deck = "title\niload vout 0 pwl(0n 0 80n 1e-4)\ncuser vout 0 0\n.end\n"
    lines = step.with_compliance(deck).splitlines()
    assert lines[1] == "vset load_set 0 pwl(0n 0 80n 1e-4)"
    assert lines[2] == "bload vout 0 i=v(load_set)*tanh(v(vout)/0.05)"
    assert lines[3] == "cuser vout 0 0"


@pytest.mark.parametrize("deck", ["title\ncuser vout 0 0\n", "iload vout 0 pwl(0 0)\niload vout 0 pwl(0 0)\n"])
def test_deck_without_exactly_one_sink_fails(deck):
    with pytest.raises(BenchError, match="load lines"):
        step.with_compliance(deck)


def test_compliance_leaves_the_set_current_above_half_a_volt():
    assert np.tanh(0.5 / step.COMPLIANCE_KNEE) == pytest.approx(1, abs=1e-8)


# schedule and inputs

@pytest.mark.parametrize("corner", loopbench.CORNERS)
def test_schedule_holds_each_load_past_the_slew(corner):
    model = loopbench.plant(corner, SIZES, 0.0)
    segment = step.schedule(model, "none", 0.0)
    light, heavy = step.loopdense.model_codes(model, [0.1e-3, 2e-3])
    hold = segment.down_edge - segment.up_edge
    assert hold == segment.last_edge - segment.down_edge
    assert hold >= 1.25 * (heavy - light) + loopbench.SETTLE + loopbench.READ
    assert segment.stop_edge == segment.last_edge
    wave = loopbench.load_wave(segment).split()
    times = [float(word.rstrip("n")) * 1e-9 for word in wave[0::2]]
    loads = [float(word) for word in wave[1::2]]
    assert times[-4] == pytest.approx(segment.up_time) and loads[-3] == 2e-3
    assert times[-2] == pytest.approx(segment.down_time) and loads[-1] == 0.1e-3
    assert times[-1] - times[-2] == pytest.approx(loopbench.LOAD_EDGE_TIME)


def test_hold_by_hand():
    assert step.hold_periods(12.5, 241.5) == 287 + 16 + 32
    assert step.hold_periods(241.5, 12.5) == 287 + 16 + 32


def test_missing_vout_fails():
    table = waveform([1, -1] * 5)
    del table["v(vout)"]
    with pytest.raises(decisions.DecisionError, match="no column"):
        step.droop_mv(table, 0.8, edge_of(1), edge_of(4))


def test_window_past_the_data_fails():
    table = waveform([1, -1] * 5)
    with pytest.raises(decisions.DecisionError, match="outside the data"):
        step.overshoot_mv(table, 0.8, edge_of(1), edge_of(12))


def test_garbled_vout_fails():
    table = waveform([1, -1] * 5)
    table["v(vout)"][40] = np.nan
    with pytest.raises(decisions.DecisionError, match="not a finite|nan"):
        step.droop_mv(table, 0.8, edge_of(0), edge_of(4))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert step.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
