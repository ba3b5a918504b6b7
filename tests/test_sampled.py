import math

import numpy as np
import pytest

from dldo_sizer import df, study
from dldo_sizer.sampled import ModelError, Plant, simulate
from dldo_sizer.sweep import load_grid, sweep

CASES = "tests/cases"


def fast_hot(n_units=200, cl=10e-12, beta=2, iunit=30.7e-6, **options):
    return Plant(n_units=n_units, beta=beta, iunit=iunit, cl=cl, fs=10e6, vin=0.918, vref=0.8, **options)


# first review, finding 1

def test_finding1_lsb_at_light_load():
    # R_LOAD = 0.8 V / 0.1 mA = 8 kohm, R_PASS = 0.118 V / 0.1 mA = 1.18 kohm, R_eff = 1.028 kohm
    plant = fast_hot()
    assert plant.lsb(0.1e-3) == pytest.approx(30.7e-6 * 1028.3, rel=1e-3)
    assert plant.lsb(0.1e-3) == pytest.approx(31.5e-3, rel=0.01)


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
    result = sweep(plant, 0.1e-3, 0.2e-3)
    assert 0.02 < 1 - result.coverage < 0.15
    assert any(low <= 0.1225e-3 <= high for low, high in result.gaps())


def test_small_capacitor_closes_the_gaps():
    assert sweep(fast_hot(cl=10e-12), 0.1e-3, 0.2e-3).coverage == 1.0


# describing function against the sampled model

def test_df_amplitude_matches_sampled_ripple():
    # mode 1: the amplitude of (6) is the step between the two codes, which is the peak-to-peak ripple
    plant = Plant(n_units=300, beta=2, iunit=8e-6, cl=10e-12, fs=10e6, vin=0.9, load="current")
    result = simulate(plant, [1.004e-3])
    loop = df.Loop(iunit=8e-6, iload=1.004e-3, cl=10e-12, fs=10e6, vds=0.1, vout=0.8, beta=2, load="current")
    point = df.analyze(loop, "exact")
    assert result.modes[0] == 1
    assert 1 in point.mode_numbers()
    amplitude = point.modes[0].amplitude
    assert result.ripple[0] == pytest.approx(amplitude, rel=0.05)


# loop behaviour

def test_mode1_mean_code_is_half_integer_balance():
    plant = Plant(n_units=300, beta=2, iunit=8e-6, cl=10e-12, load="current")
    result = simulate(plant, [0.5e-3])
    assert result.modes[0] == 1
    mean_sum = result.codes[0].mean() + plant.beta * np.mean(result.decisions[0] > 0)
    assert mean_sum == pytest.approx(0.5e-3 / 8e-6, abs=0.6)
    assert abs(result.dc_error[0]) < plant.lsb(0.5e-3)


def test_beta1_runs_mode2_with_equal_ripple_when_tau_is_short():
    two = simulate(Plant(n_units=300, beta=2, iunit=8e-6, cl=5e-12), [0.3e-3])
    one = simulate(Plant(n_units=300, beta=1, iunit=8e-6, cl=5e-12), [0.3e-3])
    assert two.modes[0] == 1 and one.modes[0] == 2
    assert one.ripple[0] == pytest.approx(two.ripple[0], rel=0.1)


def test_beta0_never_runs_mode1():
    result = sweep(Plant(n_units=300, beta=0, iunit=8e-6, cl=10e-12), 0.1e-3, 0.3e-3)
    assert not np.any(result.result.modes == 1)


def test_load_beyond_array_is_not_regulated():
    plant = Plant(n_units=50, beta=2, iunit=8e-6, cl=10e-12)
    result = simulate(plant, [0.3e-3, 0.5e-3], preset=50)
    assert list(result.regulated) == [True, False]
    assert result.code_max[1] == 50


def test_aux_delay_keeps_mode1():
    plant = Plant(n_units=300, beta=2, iunit=8e-6, cl=10e-12, aux_delay=5e-9)
    assert simulate(plant, [0.5e-3]).modes[0] == 1


@pytest.mark.parametrize("options", [
    {"n_units": 0}, {"beta": 6}, {"beta": 1.0}, {"iunit": 0}, {"cl": -1e-12}, {"vref": 0.95},
    {"load": "nokit"}, {"aux_delay": 100e-9},
])
def test_bad_plant(options):
    values = dict(n_units=300, beta=2, iunit=8e-6, cl=10e-12)
    values.update(options)
    with pytest.raises(ModelError):
        Plant(**values)


def test_bad_loads_and_presets():
    plant = Plant(n_units=300, beta=2, iunit=8e-6, cl=10e-12)
    with pytest.raises(ModelError):
        simulate(plant, [0.0])
    with pytest.raises(ModelError):
        simulate(plant, [0.1e-3], preset=301)
    with pytest.raises(ModelError):
        simulate(plant, [0.1e-3], preset=2.5)


# sweeps

def test_grid_density():
    grid = load_grid(8e-6, 0.1e-3, 2e-3)
    assert np.max(np.diff(grid)) <= 8e-6 / 20 * 1.0001
    assert grid[0] == 0.1e-3 and grid[-1] == 2e-3
    with pytest.raises(ModelError):
        load_grid(8e-6, 0.1e-3, 2e-3, per_lsb=19)
    with pytest.raises(ModelError):
        load_grid(8e-6, 2e-3, 0.1e-3)


def test_worst_at_picks_the_largest_in_both_orders():
    result = sweep(Plant(n_units=300, beta=2, iunit=8e-6, cl=10e-12), 0.1e-3, 0.12e-3)
    values = np.zeros(result.iload.size)
    values[1], values[-2] = 1.0, 2.0
    assert result.worst_at(values) == (float(result.iload[-2]), 2.0)
    values[1], values[-2] = 2.0, 1.0
    assert result.worst_at(values) == (float(result.iload[1]), 2.0)


# study inputs

def test_unit_data_corners_and_interpolation():
    table = study.read_unit_data(study.PROBE_DATA)
    assert study.unit_current_per_um(table, "sf", -40, 0.882) == pytest.approx(3.21e-6, rel=0.01)
    assert study.unit_current_per_um(table, "ff", -40, 0.918) == pytest.approx(10.47e-6, rel=0.01)
    at27 = study.unit_current_per_um(table, "tt", 27, 0.9)
    at125 = study.unit_current_per_um(table, "tt", 125, 0.9)
    assert study.unit_current_per_um(table, "tt", 100, 0.9) == pytest.approx(at27 + (at125 - at27) * 73 / 98)


def test_unit_data_missing_corner_fails(tmp_path):
    path = tmp_path / "units.txt"
    path.write_text("corner temp vin l_um ion_a_per_um ioff_gate_vin ioff_gate_1v8\n"
                    "tt 27 0.9 0.35 7.1e-06 1e-10 1e-13\n")
    table = study.read_unit_data(path)
    with pytest.raises(study.StudyError):
        study.unit_current_per_um(table, "ss", -40, 0.882)
    with pytest.raises(study.StudyError):
        study.unit_current_per_um(table, "tt", 100, 0.9)


@pytest.mark.parametrize("text", [
    "", "corner temp vin\n", "corner temp vin l_um ion_a_per_um ioff_gate_vin ioff_gate_1v8\ntt 27 0.9 0.35 x 1 1\n",
    "corner temp vin l_um ion_a_per_um ioff_gate_vin ioff_gate_1v8\ntt 27 0.9 0.35 7e-6\n",
    "corner temp vin l_um ion_a_per_um ioff_gate_vin ioff_gate_1v8\ntt 27 0.9 0.35 -7e-6 1 1\n",
])
def test_unit_data_garbled_fails(tmp_path, text):
    path = tmp_path / "units.txt"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.read_unit_data(path)


def test_unit_data_file_missing(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_unit_data(tmp_path / "none.txt")


def test_mim_corner_ratio_and_leakage():
    assert study.mim_cap_ratio("high") == pytest.approx(2.23 / 2.0, rel=1e-3)
    assert study.mim_cap_ratio("low") == pytest.approx(1.78 / 2.0, rel=1e-3)
    assert study.register_leakage_per_bit() == pytest.approx((27.49677 + 11.16143) * 1e-9 / 1.95, rel=1e-4)
    with pytest.raises(study.StudyError):
        study.mim_cap_ratio("nokit")


def test_unit_width_from_weakest_condition():
    table = study.read_unit_data(study.PROBE_DATA)
    width = study.unit_width(table, 300)
    assert width * 300 * 3.20579e-6 == pytest.approx(2.2e-3, rel=1e-6)


def test_evaluate_one_cell_small():
    table = study.read_unit_data()
    conditions = [c for c in study.CONDITIONS if c.name in ("tt", "strongest unit ff")]
    cell = study.evaluate(table, 400, 10e-12, conditions)
    assert cell.holds
    assert cell.beta1_ripple == pytest.approx(cell.ripple, rel=0.1)
    worse = study.evaluate(table, 200, 10e-12, conditions)
    assert not worse.holds and worse.dc_error > 12e-3
