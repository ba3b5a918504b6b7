import math

import numpy as np
import pytest

from dldo_sizer import df
from dldo_sizer.sampled import ModelError, Plant, Register, Unit, simulate
from dldo_sizer.sweep import load_grid, sweep


def fast_hot(n_units=200, cl=10e-12, beta=2, iunit=30.7e-6, **options):
    return Plant.uniform(n_units, beta, iunit, cl, vin=0.918, **options)


def window(fine_bits=20, ratio=4, coarse_bits=10, beta=2, iunit=8e-6, cl=4e-12, **options):
    return Plant(Register(fine_bits, ratio, coarse_bits), beta, Unit.linear(iunit, 0.918, 0.8), cl, vin=0.918,
                 **options)


# first review, finding 1

def test_finding1_lsb_at_light_load():
    # R_LOAD = 0.8 V / 0.1 mA = 8 kohm, R_PASS = 0.118 V / 0.1 mA = 1.18 kohm, R_eff = 1.028 kohm
    plant = fast_hot()
    assert plant.step(0.1e-3) == pytest.approx(30.7e-6 * 1028.3, rel=1e-3)
    assert plant.step(0.1e-3) == pytest.approx(31.5e-3, rel=0.01)


def test_finding1_dc_error_breaks_budget():
    result = sweep(fast_hot(), 0.1e-3, 0.2e-3)
    assert result.coverage == 1.0
    assert result.worst_dc_error > 12e-3
    assert result.worst_dc_error == pytest.approx(15.8e-3, abs=0.5e-3)


# first review, finding 2

@pytest.mark.xfail(strict=True, reason="listed miss: the sampled model runs mode 1 at 0.107 mA (25 mV ripple); "
                                       "its mode-2 gaps lie near whole multiples of the unit current instead")
def test_finding2_mode2_at_0p107ma():
    result = simulate(fast_hot(cl=40e-12), [0.107e-3])
    assert result.modes[0] == 2


def test_finding2_mode2_gaps_exist_at_40pf():
    plant = fast_hot(cl=40e-12)
    gap = simulate(plant, [0.1225e-3])
    assert gap.modes[0] == 2
    assert gap.ripple[0] == pytest.approx(50e-3, abs=2e-3)
    result = sweep(plant, 0.1e-3, 0.2e-3, gaps=True)
    assert 0.02 < 1 - result.coverage < 0.15
    assert any(found.low <= 0.1225e-3 <= found.high for found in result.gaps_found)


# second review, finding 13: gap width against 2 exp(-T_S / tau)

@pytest.mark.parametrize("cl", [15e-12, 7.5e-12])
def test_gap_width_follows_the_settling_of_one_period(cl):
    plant = Plant(Register(300), 2, Unit.linear(10e-6, 0.918, 0.8), cl, vin=0.918)
    expected = 2 * math.exp(-1 / (plant.tau(0.1e-3) * plant.fs))
    result = sweep(plant, 0.1e-3, 0.105e-3, gaps=True, bisections=24)
    found = result.gaps_found
    assert found
    widest = max(gap.width for gap in found) / 10e-6
    assert expected / 3 < widest < expected


def test_gap_bisection_bounds_a_gap_it_does_not_reach():
    plant = Plant(Register(300), 2, Unit.linear(10e-6, 0.918, 0.8), 7.5e-12, vin=0.918)
    result = sweep(plant, 0.1003e-3, 0.1103e-3, gaps=True, bisections=4)
    assert result.gaps and not result.gaps_found
    assert result.widest_gap == pytest.approx(0.5e-6 / 2 ** 4 / 10e-6, rel=0.01)


# settled step against a hand calculation

def test_settled_step_follows_the_tabulated_slope():
    # the unit's own slope is 0.85 of I/VDS at VOUT = 0.8 V: 8 uA over 118 mV, 57.6 uS
    vout = np.array([0.70, 0.80, 0.90])
    current = np.array([8e-6 + 57.6e-6 * 0.1 * 1.05, 8e-6, 8e-6 - 57.6e-6 * 0.1 * 0.95])
    plant = Plant(Register(60), 2, Unit(vout, current), 3e-12, vin=0.918)
    units = 0.1e-3 / 8e-6
    slope = 57.6e-6 * 8e-6 / 8e-6
    hand = 0.118 / (slope * 0.118 / 8e-6 * units)
    assert hand == pytest.approx(0.118 / (0.85 * units), rel=0.01)
    result = simulate(plant, [0.1e-3])
    assert result.modes[0] == 1
    assert result.ripple[0] == pytest.approx(hand, rel=0.1)
    resistive = Plant(Register(60), 2, Unit(vout, current), 3e-12, vin=0.918, load="resistive")
    assert simulate(resistive, [0.1e-3]).ripple[0] < 0.9 * hand


def test_midpoint_step_matches_fine_steps():
    vout = np.linspace(0.70, 0.86, 17)
    current = 10e-6 * (0.918 - vout) / 0.118 * (1 + 2 * (0.8 - vout))
    plant = Plant(Register(300), 2, Unit(vout, current), 3e-12, vin=0.918)
    loads = np.linspace(0.1e-3, 0.3e-3, 41)
    coarse, fine = simulate(plant, loads, substeps=1), simulate(plant, loads, substeps=32)
    assert np.max(np.abs(coarse.dc_error - fine.dc_error)) < 0.05e-3
    assert np.max(np.abs(coarse.ripple - fine.ripple)) < 0.05e-3


# describing function against the sampled model

def test_df_amplitude_matches_sampled_ripple():
    # mode 1: the amplitude of (6) is the step between the two codes, which is the peak-to-peak ripple
    plant = Plant.uniform(300, 2, 8e-6, 10e-12, load="current")
    result = simulate(plant, [1.004e-3])
    loop = df.Loop(iunit=8e-6, iload=1.004e-3, cl=10e-12, fs=10e6, vds=0.1, vout=0.8, beta=2, load="current")
    point = df.analyze(loop, "exact")
    assert result.modes[0] == 1
    assert 1 in point.mode_numbers()
    assert result.ripple[0] == pytest.approx(point.modes[0].amplitude, rel=0.05)


# loop behaviour

def test_mode1_mean_code_is_half_integer_balance():
    plant = Plant.uniform(300, 2, 8e-6, 10e-12, load="current")
    result = simulate(plant, [0.5e-3])
    assert result.modes[0] == 1
    mean_sum = result.codes[0].mean() + plant.beta * np.mean(result.decisions[0] > 0)
    assert mean_sum == pytest.approx(0.5e-3 / 8e-6, abs=0.6)
    assert abs(result.dc_error[0]) < plant.step(0.5e-3)


def test_beta1_runs_mode2_with_equal_ripple_when_tau_is_short():
    two = simulate(Plant.uniform(300, 2, 8e-6, 5e-12), [0.3e-3])
    one = simulate(Plant.uniform(300, 1, 8e-6, 5e-12), [0.3e-3])
    assert two.modes[0] == 1 and one.modes[0] == 2
    assert one.ripple[0] == pytest.approx(two.ripple[0], rel=0.1)


def test_beta0_never_runs_mode1():
    result = sweep(Plant.uniform(300, 0, 8e-6, 10e-12), 0.1e-3, 0.3e-3)
    assert not np.any(result.result.modes == 1)


def test_load_beyond_array_is_not_regulated():
    plant = Plant.uniform(50, 2, 8e-6, 10e-12)
    result = simulate(plant, [0.3e-3, 0.5e-3], preset=50)
    assert list(result.regulated) == [True, False]
    assert result.code_max[1] == 50


def test_delay_keeps_mode1():
    assert simulate(Plant.uniform(300, 2, 8e-6, 10e-12, delay=5e-9), [0.5e-3]).modes[0] == 1


# the fine window

def shifted(register, coarse, fine, ups):
    coarse, fine = np.array([coarse]), np.array([fine])
    codes = []
    for up in ups:
        coarse, fine = register.shift(coarse, fine, np.array([up]))
        codes.append((int(coarse[0]), int(fine[0])))
    return codes


def test_coarse_step_up_moves_the_total_by_one():
    # F = 8 full, UPQ high: C 2 to 3 and F loads 8 - 4 + 1 = 5, total 4 * 2 + 8 = 16 to 4 * 3 + 5 = 17
    register = Register(8, 4, 5)
    assert shifted(register, 2, 7, [True, True, True]) == [(2, 8), (3, 5), (3, 6)]
    codes = [register.code(c, f) for c, f in shifted(register, 2, 7, [True] * 6)]
    assert list(np.diff([15] + codes)) == [1] * 6


def test_coarse_step_down_moves_the_total_by_one():
    # F = 0 empty, UPQ low: C 3 to 2 and F loads 4 - 1 = 3, total 12 to 11
    register = Register(8, 4, 5)
    assert shifted(register, 3, 1, [False, False, False]) == [(3, 0), (2, 3), (2, 2)]
    codes = [register.code(c, f) for c, f in shifted(register, 3, 1, [False] * 6)]
    assert list(np.diff([13] + codes)) == [-1] * 6


def test_coarse_code_saturates_at_both_ends():
    register = Register(8, 4, 5)
    assert shifted(register, 5, 7, [True, True, True]) == [(5, 8), (5, 8), (5, 8)]
    assert shifted(register, 0, 1, [False, False, False]) == [(0, 0), (0, 0), (0, 0)]
    assert register.total == 28


def test_limit_cycle_beside_a_coarse_step_keeps_the_coarse_code():
    # after a step up the fine code sits at 5; alternating decisions move it between 4 and 6 at most
    register = Register(8, 4, 5)
    codes = shifted(register, 2, 8, [True] + [False, True] * 10)
    assert {coarse for coarse, _ in codes} == {3}
    assert {fine for _, fine in codes} <= {4, 5, 6}


def test_loop_next_to_a_coarse_step_never_toggles_it():
    # started one unit below the top of the window at coarse code 2 (total 27), loads of 29.5 to 31 units
    # take the loop through the coarse step to 3, and its limit cycle stays on the fine code beside it
    plant = window()
    loads = np.linspace(29.5, 31, 40) * 8e-6
    result = simulate(plant, loads, preset=(2, 19))
    assert np.all(result.modes == 1) and np.all(result.regulated)
    assert np.all(result.coarse == 3)
    assert not np.any(result.coarse_moves)


@pytest.mark.parametrize("error", [-0.03, 0.0, 0.03])
def test_fine_window_holds_mode1_with_a_coarse_ratio_error(error):
    result = sweep(window(coarse_error=error), 0.1e-3, 0.4e-3)
    assert result.coverage == 1.0


def test_preset_loads_the_nearest_coarse_code_with_fine_at_half():
    register = Register(20, 4, 10)
    coarse, fine = register.preset(np.array([0, 31, 33, 100]))
    assert list(coarse) == [0, 5, 6, 10] and list(fine) == [10] * 4


@pytest.mark.parametrize("values", [(0, 4, 3), (8, 0, 3), (8, 4, -1), (3, 4, 2), (8.0, 4, 3), (True, 4, 3)])
def test_bad_register(values):
    with pytest.raises(ModelError):
        Register(*values)


@pytest.mark.parametrize("options", [
    {"beta": 6}, {"beta": 1.0}, {"c_total": 0}, {"vref": 0.95}, {"load": "nokit"}, {"delay": 100e-9},
    {"coarse_error": -0.26},
])
def test_bad_plant(options):
    values = dict(register=Register(8, 4, 5), beta=2, unit=Unit.linear(8e-6, 0.9, 0.8), c_total=4e-12)
    values.update(options)
    with pytest.raises(ModelError):
        Plant(**values)


@pytest.mark.parametrize("vout, current", [([0.8], [1e-6]), ([0.8, 0.7], [1e-6, 2e-6]),
                                            ([0.7, 0.8], [1e-6, 2e-6]), ([0.7, 0.8], [2e-6, float("nan")])])
def test_bad_unit(vout, current):
    with pytest.raises(ModelError):
        Unit(vout, current)


def test_bad_loads_and_presets():
    plant = Plant.uniform(300, 2, 8e-6, 10e-12)
    with pytest.raises(ModelError):
        simulate(plant, [0.0])
    with pytest.raises(ModelError):
        simulate(plant, [0.1e-3], preset=301)
    with pytest.raises(ModelError):
        simulate(plant, [0.1e-3], preset=2.5)
    with pytest.raises(ModelError):
        simulate(window(), [0.1e-3], preset=(11, 0))


# sweeps

def test_grid_density():
    grid = load_grid(8e-6, 0.1e-3, 2e-3)
    assert np.max(np.diff(grid)) <= 8e-6 / 20 * 1.0001
    assert grid[0] == 0.1e-3 and grid[-1] == 2e-3
    with pytest.raises(ModelError):
        load_grid(8e-6, 0.1e-3, 2e-3, per_step=19)
    with pytest.raises(ModelError):
        load_grid(8e-6, 2e-3, 0.1e-3)


def test_worst_at_picks_the_largest_in_both_orders():
    result = sweep(Plant.uniform(300, 2, 8e-6, 10e-12), 0.1e-3, 0.12e-3)
    values = np.zeros(result.iload.size)
    values[1], values[-2] = 1.0, 2.0
    assert result.worst_at(values) == (float(result.iload[-2]), 2.0)
    values[1], values[-2] = 2.0, 1.0
    assert result.worst_at(values) == (float(result.iload[1]), 2.0)
