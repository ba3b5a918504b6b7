from pathlib import Path

import pytest

from dldo_sizer import capbench, study
from dldo_sizer.units import CONDITIONS

ROOT = Path(__file__).resolve().parent.parent


def test_committed_capacitance_covers_every_condition():
    data = capbench.read()
    assert {c.key for c in CONDITIONS} <= set(data["conditions"])


def test_cout_simulation_agrees_with_the_mim_model():
    # the AC run of the extracted cout against the PDK's area capacitance and width delta plus the extracted wiring
    data = capbench.read()
    hand = data["cout_units"] * study.mim_unit_cap(10.0, 10.0) + data["cout_wiring"]
    simulated = data["conditions"][("tt", 27.0, 0.9)][1]
    assert simulated == pytest.approx(hand, rel=0.03)


def test_array_holds_more_than_its_wiring():
    # the devices' junctions and overlaps come on top of the wiring, but less than the wiring twice over
    data = capbench.read()
    array = data["conditions"][("tt", 27.0, 0.9)][0]
    assert data["parray_wiring"] < array < 3 * data["parray_wiring"]


@pytest.mark.parametrize("text, message", [
    ("", "cout_units"),
    ("cout_units = 2\nparray_wiring_pf = 0.5\ncout_wiring_pf = -1\n", "cout_wiring_pf"),
    ("cout_units = 2\nparray_wiring_pf = 0.5\ncout_wiring_pf = 0.1\n[[condition]]\nprocess = \"tt\"\n", "garbled"),
    ("cout_units = 2\nparray_wiring_pf = 0.5\ncout_wiring_pf = 0.1\n[[condition]]\nprocess = \"tt\"\ntemp = 27\n"
     "vin = 0.9\nparray_pf = 0\ncout_pf = 1\n", "not positive"),
    ("cout_units = [", "not TOML"),
])
def test_bad_capacitance_file(tmp_path, text, message):
    path = tmp_path / "cap.toml"
    path.write_text(text)
    with pytest.raises(capbench.CapacitanceError, match=message):
        capbench.read(path)


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(capbench.CapacitanceError, match="missing"):
        capbench.run(tmp_path / "parray.spice", tmp_path / "cout.spice", output=None)
    with pytest.raises(capbench.CapacitanceError, match="missing"):
        capbench.read(tmp_path / "none.toml")


def test_deck_ties_every_gate_off(tmp_path):
    parray = tmp_path / "parray.spice"
    parray.write_text(".subckt parray GF0 GA0 GC0 VIN VOUT\n.ends\n")
    cout = tmp_path / "cout.spice"
    cout.write_text(".subckt cout VOUT VSS\n.ends\n")
    condition = next(c for c in CONDITIONS if c.name == "fast_hot")
    text = capbench.deck_text(parray, cout, condition)
    assert "xarray gate gate gate vin darray parray" in text and "vgate gate 0 1.95" in text
    cout.write_text(".subckt cout VSS VOUT\n.ends\n")
    with pytest.raises(capbench.CapacitanceError, match="VOUT VSS"):
        capbench.deck_text(parray, cout, condition)
