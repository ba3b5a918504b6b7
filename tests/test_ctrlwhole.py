from pathlib import Path

import pytest

from dldo_sizer import ctrlwhole as whole
from dldo_sizer import registerbench as bench

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "ctrl_whole_tt.txt"
REGISTER = CASES / "register_figures_tt.txt"
SIZES = {"fine_bits": 50, "coarse_bits": 46, "coarse_ratio": 13}


def good_text():
    return GOOD.read_text()


def replaced(part, words):
    lines = good_text().splitlines()
    return "\n".join(f"measure whole {part} {words}" if line.startswith(f"measure whole {part} ") else line
                     for line in lines)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_good_output():
    found = values(whole.figures(good_text()))
    assert found["whole_ua"] == pytest.approx(found["ctrl_ua"] + found["pins_ua"], abs=2e-4)
    assert 1 < found["whole_ua"] < 100
    assert 0 < found["pins_ua"] < found["ctrl_ua"]


@pytest.mark.parametrize("part", list(whole.SUPPLIES))
def test_missing_measure_fails(part):
    text = "\n".join(line for line in good_text().splitlines() if not line.startswith(f"measure whole {part} "))
    with pytest.raises(bench.BenchError, match=part):
        whole.figures(text)


def test_no_run_fails():
    with pytest.raises(bench.BenchError):
        whole.figures("")


@pytest.mark.parametrize("words", ["nan -2e-12", "-2e-12 NaN", "inf -2e-12", "$&ctrl_read -2e-12"])
def test_not_a_finite_number_fails(words):
    with pytest.raises(bench.BenchError, match="finite|number"):
        whole.figures(replaced("ctrl", words))


@pytest.mark.parametrize("words", ["-2e-12", "-2e-12 -2e-12 extra"])
def test_garbled_line_fails(words):
    with pytest.raises(bench.BenchError, match="garbled"):
        whole.figures(replaced("ctrl", words))


def test_other_run_fails():
    with pytest.raises(bench.BenchError, match="unknown run"):
        whole.figures(good_text() + "\nmeasure inside top -1e-12 -1e-12\n")


def test_no_current_fails():
    with pytest.raises(bench.BenchError, match="no current"):
        whole.figures(replaced("ctrl", "1e-13 1e-13"))


def test_unsettled_cycle_fails_just_past_the_tolerance():
    found = bench.parse(good_text(), runs=(whole.RUN,))
    read = found[whole.RUN]["ctrl"][0]
    total = whole.currents(found, 0)["total"]
    pins = whole.currents(found, 1)["pins"]
    window = bench.READ_PERIODS * bench.PERIOD
    for factor, fails in ((1.049, False), (1.051, True), (0.951, False), (0.949, True)):
        text = replaced("ctrl", f"{read!r} {-(total * factor - pins) * window!r}")
        if fails:
            with pytest.raises(bench.BenchError, match="not settled"):
                whole.figures(text)
        else:
            whole.figures(text)


def netlist(tmp_path, drop=None):
    ctrl = ["CLK", "UP", "RST_N", "MODE"] + [f"PRESET[{bit}]" for bit in range(6)]
    ctrl += [f"GF_N[{bit}]" for bit in range(50)] + [f"GC_N[{bit}]" for bit in range(46)] + ["VDD", "VSS"]
    array = ["VIN", "VOUT", "GA0", "GA1"] + [f"GF{bit}" for bit in range(50)] + [f"GC{bit}" for bit in range(46)]
    ctrl = [pin for pin in ctrl if pin != drop]
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt ctrl {' '.join(ctrl)}\n.ends\n.subckt parray {' '.join(array)}\n.ends\n")
    return path


def test_deck_fills_every_field(tmp_path):
    text = whole.deck(SIZES, "header.spice", netlist(tmp_path))
    assert "@" not in text
    assert "xctrl clk up rst_n mode vstim vstim vstim vss vstim vss gf0" in text
    assert text.count("integ i(") == 2 * len(whole.SUPPLIES)


def test_deck_refuses_a_ctrl_without_a_pin(tmp_path):
    with pytest.raises(bench.BenchError, match="GF_N"):
        whole.deck(SIZES, "header.spice", netlist(tmp_path, drop="GF_N[7]"))


def test_deck_refuses_a_netlist_without_ctrl(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt parray VIN VOUT\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subcircuit ctrl"):
        whole.deck(SIZES, "header.spice", path)


def test_preset_must_be_the_inside_position():
    assert whole.position(SIZES).bit == 25
    with pytest.raises(bench.BenchError, match="would not compare"):
        whole.position({"fine_bits": 64, "coarse_bits": 106, "coarse_ratio": 8})


def test_clock_points_stay_off_the_other_sources():
    assert whole.check_gap(whole.clock_points(), whole.stimulus_points()) >= whole.MIN_GAP
    assert whole.check_gap([50.1e-9], [50.201e-9]) == pytest.approx(0.101e-9)
    for clock, other in (([50.1e-9], [50.199e-9]), ([50.199e-9], [50.1e-9])):
        with pytest.raises(bench.BenchError, match="closer than"):
            whole.check_gap(clock, other)
    with pytest.raises(bench.BenchError):
        whole.check_gap([], [1e-9])


def test_compare_with_the_register_bench():
    lines = whole.figures(good_text())
    found = values(whole.compare("\n".join(lines), REGISTER.read_text()))
    inside = whole.printed(REGISTER.read_text(), "inside_ua", "register")
    assert found["ratio"] == pytest.approx(found["whole_ua"] / inside, rel=1e-3)


@pytest.mark.parametrize("register", ["iq_ua = 21.1\n", "inside_ua = nan\n", "inside_ua = 17\ninside_ua = 18\n",
                                      "inside_ua = 0\n"])
def test_compare_refuses_a_bad_register_log(register):
    with pytest.raises(bench.BenchError):
        whole.compare("whole_ua = 17.0\n", register)


def test_compare_refuses_a_whole_log_without_its_figure():
    with pytest.raises(bench.BenchError, match="whole_ua"):
        whole.compare("ctrl_ua = 17.0\n", REGISTER.read_text())


def test_main_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert whole.main([]) == 2


SPLIT = CASES / "ctrl_split.spice"


def split_lines(text=None):
    result, names = whole.split(text if text is not None else SPLIT.read_text(), SIZES)
    lines = [line.split() for line in result.splitlines() if line and not line.startswith(("*", ".ends"))]
    return {words[0] if words[0] != ".subckt" else words[1]: words for words in lines}, names


def test_split_gives_each_macro_its_own_supply():
    lines, names = split_lines()
    assert names == ["coarse2", "fine1", "fine3", "routes", "top"]
    assert lines["ctrl"][2:] == ["CLK", "GF_N[0]", "GF_N[16]"] + [f"VDD_{name}" for name in names] + ["VSS"]
    assert lines["X0"][1:5] == ["VDD_top", "xtop_a_1", "xtop_b_2", "VDD_top"]
    assert lines["X1"][1:5] == ["xfine_1_n_3", "GF_N[16]", "VDD_fine1", "VDD_fine1"]
    assert lines["X2"][3] == "VDD_fine1" and lines["X3"][3] == "VDD_fine3" and lines["X6"][3] == "VDD_coarse2"
    assert lines["X4"][1] == "VDD_top"
    assert lines["X5"][1:5] == ["VSS", "xfine_0_a_4", "xfine_0_b_5", "VSS"]
    assert lines["C0"] == ["C0", "VDD_coarse2", "xcoarse_2_n_6", "1.5f"]
    assert lines["C1"] == ["C1", "gclk_f", "VDD_routes", "2.0f"]
    assert lines["C2"] == ["C2", "GF_N[0]", "VSS", "1.0f"]
    assert lines["parray"] == [".subckt", "parray", "GF0", "VIN"]


def test_split_deck_measures_every_supply(tmp_path):
    text, names = whole.split(netlist(tmp_path).read_text().replace("VDD VSS", "VDD VSS\nX0 VDD xtop_a VDD VDD "
                                                                    "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", 1), SIZES)
    path = tmp_path / "split.spice"
    path.write_text(text)
    deck = whole.deck(SIZES, "header.spice", path, names)
    assert names == ["top"] and "vctrl_top vdd_ctrl_top 0 {vdd}" in deck and "integ i(vctrl_top)" in deck


def test_split_figures_add_up():
    parts = ("vdd_top", "vdd_fine1")
    text = good_text().replace("measure whole ctrl ", "measure whole vdd_top ")
    text += "\nmeasure whole vdd_fine1 -1e-12 -1e-12\n"
    found = values(whole.figures(text, parts))
    assert found["ctrl_ua"] == pytest.approx(found["vdd_top_ua"] + found["vdd_fine1_ua"], abs=2e-4)
    with pytest.raises(bench.BenchError, match="vdd_fine1"):
        whole.figures(good_text().replace("measure whole ctrl ", "measure whole vdd_top "), parts)


@pytest.mark.parametrize("change", [
    ("X0 VDD xtop_a_1", "X0 VDD xfine_2_a_1"),
    ("C0 VDD xcoarse_2_n_6 1.5f", "C0 VDD xcoarse_2_n_6"),
    ("sky130_fd_pr__res_generic_po", "res_generic_po"),
    ("C2 GF_N[0] VSS 1.0f", "R2 GF_N[0] VSS 10"),
    (" VDD VSS\n", " VSS\n"),
    (".ends ctrl", ".end_of_ctrl"),
    (".subckt ctrl ", ".subckt other "),
])
def test_split_refuses_a_bad_netlist(change):
    with pytest.raises(bench.BenchError):
        whole.split(SPLIT.read_text().replace(*change), SIZES)
