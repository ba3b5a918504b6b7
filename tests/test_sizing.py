import copy
import math
from pathlib import Path

import pytest

from dldo_sizer import sizing, study
from dldo_sizer.sampled import Register
from dldo_sizer.units import CONDITIONS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def committed():
    return sizing.read_inputs()


def by_name(name):
    return next(condition for condition in CONDITIONS if condition.name == name)


def test_size_reproduces_committed_design():
    _, text = sizing.run(output=None)
    assert text == (ROOT / "design" / "dldo.toml").read_text()


def test_committed_design_has_the_keys():
    data = sizing.load_design(ROOT / "design" / "dldo.toml")
    assert data["unit_l_um"] >= 0.35
    assert data["beta"] == 2
    assert data["coarse_ratio"] * data["unit_w_um"] < sizing.COARSE_WIDTH_MAX_UM


# the case of the sizing issue: the committed uniform array cannot hold the DC-error row

def test_uniform_array_of_300_units_is_infeasible(committed):
    _, inputs = committed
    design = sizing.load_design()
    with pytest.raises(sizing.SizingError, match=r"fails the dc_error row at (strongest unit|fast_hot|fast, high C)"):
        sizing.check_uniform(inputs, 300, 2.24, design["cout_units"], design["max_load_cap_pf"])


def test_light_load_spec_is_infeasible():
    with pytest.raises(sizing.SizingError, match="dc_error row at "):
        sizing.run(limits=CASES / "limits_light_load.toml", output=None)


# selections of the weakest and strongest units and the worst residual, in both orders

def scaled(inputs, factors):
    table = copy.deepcopy(inputs.table)
    for key, factor in factors.items():
        vout, fine, coarse = table.points[key]
        table.points[key] = (vout, fine * factor, coarse * factor)
    return study.Inputs(table, inputs.comparator, inputs.capacitance, inputs.ripple_limit, inputs.dc_limit,
                        inputs.load_range)


@pytest.mark.parametrize("weak, other", [("weakest unit", "slow_cold"), ("slow_cold", "weakest unit")])
def test_full_load_follows_the_weakest_condition_in_both_orders(committed, weak, other):
    spec, inputs = committed
    base = min(inputs.table.per_um(by_name(name)) for name in (weak, other))
    factors = {by_name(weak).key: 0.8 * base / inputs.table.per_um(by_name(weak)),
               by_name(other).key: 0.9 * base / inputs.table.per_um(by_name(other))}
    table = scaled(inputs, factors).table
    register = sizing.register_for(1.0, table, spec)
    low = (1 + min(table.coarse_error(c) for c in CONDITIONS)) * (1 - 0.03) - 1
    coarse = register.coarse_ratio * (1 + low)
    reach = register.fine_bits + coarse * register.coarse_bits
    needed = 2.2e-3 / (0.8 * base)
    assert needed <= reach < needed + coarse


@pytest.mark.parametrize("strong, other", [("strongest unit ff", "strongest unit fs"),
                                           ("strongest unit fs", "strongest unit ff")])
def test_step_follows_the_strongest_condition_in_both_orders(committed, strong, other):
    _, inputs = committed
    top = max(inputs.table.per_um(by_name(name)) for name in (strong, other))
    factors = {by_name(strong).key: 1.3 * top / inputs.table.per_um(by_name(strong)),
               by_name(other).key: top / inputs.table.per_um(by_name(other))}
    changed = scaled(inputs, factors)
    sizes = sizing.load_design()
    design = study.Design(sizes["unit_w_um"], Register(300), 2, sizes["cout_units"], study.mim_unit_cap(10, 10), 0.0)
    evaluation = study.evaluate(changed, design, [by_name(strong), by_name(other)], high=0.2e-3, gaps=False,
                                users=(False,))
    assert evaluation.worst("dc_error").condition == strong


@pytest.mark.parametrize("cold, hot", [(6.0, 3.0), (3.0, 6.0)])
def test_budget_takes_each_corner_residual_in_both_orders(committed, cold, hot):
    _, inputs = committed
    comparator = copy.deepcopy(inputs.comparator)
    comparator["corners"]["slow_cold"]["residual_mv"] = cold
    comparator["corners"]["fast_hot"]["residual_mv"] = hot
    changed = study.Inputs(inputs.table, comparator, inputs.capacitance)
    design = study.Design(0.8, Register(100), 2, 10, study.mim_unit_cap(10, 10), 0.0)
    budgets = {name: study.budgets(changed, design, by_name(name))[0] for name in
               ("slow_cold", "fast_hot", "strongest unit ff")}
    tighter = "slow_cold" if cold > hot else "fast_hot"
    assert min(budgets, key=budgets.get) in (tighter, "strongest unit ff" if tighter == "slow_cold" else tighter)
    assert budgets["strongest unit ff"] < 15e-3 - cold * 1e-3


def test_budget_by_hand(committed):
    # 15 mV less the residual, the kickback scaled from 10 pF to the smallest total capacitance, and 1 mV
    _, inputs = committed
    design = study.Design(0.8, Register(100), 2, 10, study.mim_unit_cap(10, 10), 2e-12)
    condition = by_name("tt")
    total = 10 * study.mim_unit_cap(10, 10) + inputs.array_cap(condition) + inputs.cout_wiring(10)
    corner = inputs.comparator["corners"]["tt"]
    kick = corner["kickback_mv"] * 1e-3 * 10e-12 / total
    assert study.budgets(inputs, design, condition)[0] == pytest.approx(15e-3 - corner["residual_mv"] * 1e-3
                                                                        - kick - 1e-3)


# capacitors and tau

def test_capacitor_split_keeps_tau_within_the_limit(committed):
    spec, inputs = committed
    sizes = sizing.load_design()
    mim = study.mim_unit_cap(10, 10)
    units, user = sizing.capacitor_split(inputs, mim)
    assert (units, round(user * 1e12, 1)) == (sizes["cout_units"], sizes["max_load_cap_pf"])
    design = study.Design(sizes["unit_w_um"], Register(100), 2, units, mim, user)
    taus = [study.plant_at(inputs, design, c, user=True).tau(spec.iload_min) * study.FS for c in CONDITIONS]
    assert max(taus) <= study.TAU_LIMIT
    fuller = study.Design(sizes["unit_w_um"], Register(100), 2, units, mim, user + 0.2e-12)
    assert max(study.plant_at(inputs, fuller, c, user=True).tau(spec.iload_min) * study.FS
               for c in CONDITIONS) > study.TAU_LIMIT


def test_tau_by_hand(committed):
    # tau = C / (I_LOAD * |dI/dV| / I) at VOUT = 0.8 V
    spec, inputs = committed
    condition = by_name("strongest unit ff")
    vout, fine, _ = inputs.table.points[condition.key]
    slope = (fine[11] - fine[9]) / (vout[11] - vout[9])
    design = study.Design(0.8, Register(100), 2, 10, study.mim_unit_cap(10, 10), 0.0)
    plant = study.plant_at(inputs, design, condition)
    hand = plant.c_total / (0.1e-3 * abs(slope) / fine[10])
    assert plant.tau(0.1e-3) == pytest.approx(hand, rel=0.05)


# register

def test_fine_window_holds_the_light_load_and_a_coarse_step(committed):
    spec, inputs = committed
    register = sizing.register_for(0.8, inputs.table, spec)
    weakest = min(0.8 * inputs.table.per_um(c) for c in CONDITIONS)
    assert register.fine_bits >= math.ceil(0.1e-3 / weakest) + 2 + register.coarse_ratio
    assert register.coarse_ratio * 0.8 <= sizing.COARSE_WIDTH_MAX_UM


# trim

def trim_case(hot=1.21, cold=0.69, step=1.6, sigma=7.15):
    return {"offset_sigma_mv": sigma, "trim_unit_w_um": 0.84, "residual_limit_mv": 2, "corners": {
        "tt": {"trim_step_mv": step, "range_ratio_min": 1.0, "range_ratio_max": 1.0},
        "slow_cold": {"trim_step_mv": step, "range_ratio_min": cold, "range_ratio_max": 0.76},
        "fast_hot": {"trim_step_mv": step, "range_ratio_min": 1.15, "range_ratio_max": hot}}}


def test_trim_keeps_a_drawn_lsb_that_holds():
    # 4 sigma of 5.2 mV is 21 mV; the weakest corner step 1.0 * 0.77 = 0.77 mV needs 31 codes, 5 bits;
    # the largest step 1.0 * 1.14 = 1.14 mV is within 2 mV, so the LSB stays at 0.84 um
    trim = sizing.trim_for(trim_case(hot=1.14, cold=0.77, step=1.0, sigma=5.2))
    assert (trim.range_mv, trim.bits, trim.unit_w_um) == (21, 5, 0.84)
    assert trim.corner_range_mv == pytest.approx(31 * 0.77)


def test_trim_shrinks_an_lsb_whose_step_is_too_large():
    # largest step 1.8 * 1.21 = 2.178 mV, so the LSB shrinks to 0.84 * 2 / 2.178 = 0.771, 0.77 um; the weakest
    # corner step 1.8 * 0.69 * 0.77 / 0.84 = 1.138 mV, and 29 mV needs 31 codes, 5 bits
    trim = sizing.trim_for(trim_case(step=1.8))
    assert trim.range_mv == 29 and trim.unit_w_um == pytest.approx(0.77) and trim.bits == 5
    assert trim.corner_step_mv <= 2.0 and trim.corner_range_mv >= 29


@pytest.mark.parametrize("hot, cold", [(1.21, 0.69), (1.4, 0.69), (1.21, 0.5), (1.21, 0.95)])
def test_trim_takes_the_extreme_ratios(hot, cold):
    trim = sizing.trim_for(trim_case(hot, cold))
    scale = trim.unit_w_um / 0.84
    assert trim.corner_step_mv == pytest.approx(1.6 * hot * scale)
    assert trim.corner_range_mv >= 29 > (2 ** (trim.bits - 1) - 1) * 1.6 * cold * scale


# inputs

COMPARATOR_TEXT = """offset_sigma_mv = 7.15
trim_unit_w_um = 0.84
trim_bits = 5
""" + "".join(f"""
[{corner}]
residual_mv = 1.0
kickback_mv = 1.0
t_decide_ns = 1.0
iq_ua = 1.5
trim_step_mv = 1.6
range_ratio_min = 0.9
range_ratio_max = 1.1
""" for corner in ("tt", "slow_cold", "fast_hot"))


def test_comparator_data_reads_a_good_file(tmp_path):
    path = tmp_path / "cmp.toml"
    path.write_text(COMPARATOR_TEXT)
    data = sizing.comparator_data(path)
    assert data["corners"]["slow_cold"]["range_ratio_min"] == 0.9 and data["residual_limit_mv"] == 2


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "offset_sigma_mv"),
    (lambda text: text.replace("[fast_hot]", "[other]"), "fast_hot"),
    (lambda text: text.replace("kickback_mv = 1.0\n", "", 1), "tt.kickback_mv"),
    (lambda text: text.replace("iq_ua = 1.5", "iq_ua = -1", 1), "iq_ua"),
    (lambda text: text.replace("iq_ua = 1.5", "iq_ua = nan", 1), "iq_ua"),
    (lambda text: text.replace("trim_bits = 5", "trim_bits = 5.0"), "trim_bits"),
    (lambda text: text + "[[", "not TOML"),
])
def test_bad_comparator_data(tmp_path, change, message):
    path = tmp_path / "cmp.toml"
    path.write_text(change(COMPARATOR_TEXT))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.comparator_data(path)


def test_missing_design_key(tmp_path):
    path = tmp_path / "dldo.toml"
    path.write_text("fine_bits = 3\n")
    with pytest.raises(sizing.SizingError, match="coarse_bits"):
        sizing.load_design(path)


def test_cout_unit_capacitance():
    assert study.mim_unit_cap(10.0, 10.0) == pytest.approx(2e-15 * 10.15 * 10.15)


@pytest.mark.parametrize("option, value, message", [
    ("--capacitance", "none.toml", "is missing"),
    ("--unit-data", "tests/fixtures/unit_current_probe.txt", "the header is"),
    ("--comparator", "none.toml", "is missing"),
])
def test_size_command_refuses_bad_inputs(tmp_path, capsys, option, value, message):
    from dldo_sizer import cli

    assert cli.main(["size", option, value, "--out", str(tmp_path / "dldo.toml")]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert not (tmp_path / "dldo.toml").exists()
