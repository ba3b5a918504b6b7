from pathlib import Path

import pytest

from dldo_sizer import sizing, study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_size_reproduces_committed_design():
    _, text = sizing.run(output=None)
    assert text == (ROOT / "design" / "dldo.toml").read_text()


def test_committed_design_has_the_keys():
    data = sizing.load_design(ROOT / "design" / "dldo.toml")
    assert data["unit_l_um"] >= 0.35
    assert data["beta"] == 2


def test_light_load_spec_is_infeasible():
    with pytest.raises(sizing.SizingError, match="dc_error"):
        sizing.run(limits=CASES / "limits_light_load.toml", output=None)


def test_unit_data_missing_a_corner_fails(tmp_path):
    lines = (ROOT / "tests" / "fixtures" / "unit_current_probe.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("sf ")]
    path = tmp_path / "units.txt"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(study.StudyError, match="sf"):
        sizing.run(unit_data=path, output=None)


def synthetic(strong_ff, strong_fs, weak_sf, weak_ss):
    table = study.read_unit_data()
    table = dict(table)
    for key in list(table):
        process, temp, vin, length = key
        if length != 0.35:
            continue
        if process == "ff" and temp == -40 and vin == 0.918:
            table[key] = strong_ff
        if process == "fs" and temp == -40 and vin == 0.918:
            table[key] = strong_fs
        if process == "sf" and temp == -40 and vin == 0.882:
            table[key] = weak_sf
        if process == "ss" and temp == -40 and vin == 0.882:
            table[key] = weak_ss
    return table


@pytest.mark.parametrize("weak_sf, weak_ss, weakest", [(3.0e-6, 3.5e-6, 3.0e-6), (3.5e-6, 3.0e-6, 3.0e-6)])
def test_width_follows_the_weakest_condition_in_both_orders(weak_sf, weak_ss, weakest):
    table = synthetic(10.5e-6, 10.0e-6, weak_sf, weak_ss)
    assert study.unit_width(table, 300) == pytest.approx(2.2e-3 / (300 * weakest))


@pytest.mark.parametrize("ff, fs, expected", [(12e-6, 10e-6, "strongest unit ff"), (10e-6, 12e-6, "strongest unit fs")])
def test_lsb_follows_the_strongest_condition_in_both_orders(ff, fs, expected):
    table = synthetic(ff, fs, 3.2e-6, 3.7e-6)
    conditions = [c for c in study.CONDITIONS if c.name.startswith("strongest")]
    cell = study.evaluate(table, 360, 5e-12, conditions, beta1=False)
    assert cell.worst_condition == expected


@pytest.mark.parametrize("text", ["", "offset_sigma_mv = 7.15\n", "offset_sigma_mv = -1\niq_ua = 1\n",
                                  "offset_sigma_mv = 'x'\niq_ua = 1\n"])
def test_bad_comparator_data(tmp_path, text):
    path = tmp_path / "cmp.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.comparator_data(path)


def test_missing_design_key(tmp_path):
    path = tmp_path / "dldo.toml"
    path.write_text("n_units = 3\n")
    with pytest.raises(sizing.SizingError, match="beta"):
        sizing.load_design(path)


def test_cout_unit_capacitance():
    assert sizing.cout_unit_capacitance(10.0, 10.0) == pytest.approx(2e-15 * 10.15 * 10.15)
