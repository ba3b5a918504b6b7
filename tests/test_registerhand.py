from pathlib import Path

import pytest

from dldo_sizer import registerhand as hand

CASE = Path(__file__).resolve().parent / "cases" / "register_tt.txt"


@pytest.fixture(scope="module")
def estimate(tmp_path_factory):
    return hand.hand(folder=tmp_path_factory.mktemp("hand"))


def test_bench_agrees_with_the_estimate(estimate):
    measured = hand.bench_parts(CASE)
    ratio = hand.compare(measured, estimate)
    assert hand.BAND[0] <= ratio <= hand.BAND[1]
    for part in ("top", "groups", "pins"):
        assert 0.5 < measured[part] / estimate[part] < 2


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_is_caught(estimate, factor):
    measured = {key: value * factor for key, value in hand.bench_parts(CASE).items()}
    with pytest.raises(hand.HandError, match="outside"):
        hand.compare(measured, estimate)


def test_garbled_liberty_table_fails(tmp_path):
    library = tmp_path / "cells.lib"
    library.write_text('cell ("sky130_fd_sc_hd__inv_1") { pin ("Y") { direction : "output"; internal_power () { '
                       'rise_power ("t") { index_1("0.01, 0.1"); values("0.1, 0.2, 0.3"); } } } }')
    with pytest.raises(hand.HandError, match="table"):
        hand.liberty(library, {"sky130_fd_sc_hd__inv_1"})
    with pytest.raises(hand.HandError, match="no cell"):
        hand.liberty(library, {"sky130_fd_sc_hd__inv_2"})


def test_toggles_inside_the_window_only(tmp_path):
    vcd = tmp_path / "a.vcd"
    vcd.write_text("$scope module top $end\n$var wire 1 ! CLK $end\n$var wire 2 \" BUS [1:0] $end\n$upscope $end\n"
                   "$enddefinitions $end\n#0\n0!\nb00 \"\n#5000\n1!\nb01 \"\n#15000\n0!\nb11 \"\n#25000\n1!\n")
    counts = hand.toggles(vcd, 1, 20)
    assert counts[("top", "CLK")] == [1, 1]
    assert counts[("top", "BUS[0]")] == [1, 0]
    assert counts[("top", "BUS[1]")] == [1, 0]
