import math
import tomllib
from pathlib import Path

import pytest

from dldo_sizer import cmpbench
from dldo_sizer.cmpbench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNIT_MV = 0.1 / 4096 * 1e3
DESIGN = {"trim_bits": 4, "trim_unit_w_um": 0.84, "trim_range_mv": 20.0, "trim_step_mv": 2.0}


def limit(figure):
    specification = tomllib.loads((ROOT / "signoff" / "comparator.limits.toml").read_text())
    return next(row["max"] for row in specification["spec"] if row["figure"] == figure)


def offset_text(name="cmp_offset_tt_sample1.dat"):
    return (CASES / name).read_text()


def replace_line(text, old, new):
    assert old in text.splitlines()
    return "\n".join(new if line == old else line for line in text.splitlines()) + "\n"


def row_min(name):
    configuration = tomllib.loads((ROOT / "signoff" / "comparator.toml").read_text())
    return next(row["min"] for row in configuration["spec"] if row["name"] == name)


def offset(text, design=None, **corner):
    return cmpbench.offset_figures(cmpbench.parse_offset(text), design or DESIGN, **corner)


# trim code arithmetic

@pytest.mark.parametrize("th0, th_full, expected", [
    (10.0, -20.0, 5),
    (-10.0, 20.0, -5),
    (2.5, -12.5, 3),
    (2.49, -12.51, 2),
    (-2.5, 12.5, -3),
    (40.0, 10.0, 15),
    (-40.0, -10.0, -15),
    (0.0, -30.0, 0),
])
def test_trim_code(th0, th_full, expected):
    assert cmpbench.trim_code(th0, th_full, 15) == expected


@pytest.mark.parametrize("full_code, th0, th_full, expected", [
    (7, 100.0, 30.0, 7),
    (7, 25.0, -45.0, 3),
    (31, 40.0, -22.0, 20),
    (31, -80.0, -18.0, -31),
])
def test_trim_code_other_widths(full_code, th0, th_full, expected):
    assert cmpbench.trim_code(th0, th_full, full_code) == expected


def test_full_scale_follows_sign():
    assert cmpbench.full_scale_code(3.0, 15) == 15
    assert cmpbench.full_scale_code(-3.0, 15) == -15
    assert cmpbench.full_scale_code(0.0, 15) == 15
    assert cmpbench.full_scale_code(-3.0, 31) == -31


def test_trim_wrong_way_fails():
    with pytest.raises(BenchError, match="wrong way"):
        cmpbench.trim_code(10.0, 20.0, 15)
    with pytest.raises(BenchError, match="wrong way"):
        cmpbench.trim_code(-10.0, -10.0, 15)


def test_neighbours_follow_the_code_and_clamp():
    assert cmpbench.neighbour_codes(3, 15) == [3, 2, 4]
    assert cmpbench.neighbour_codes(15, 15) == [15, 14, 15]
    assert cmpbench.neighbour_codes(-15, 15) == [-15, -15, -14]
    assert cmpbench.neighbour_codes(7, 7) == [7, 6, 7]
    assert cmpbench.neighbour_codes(15, 31) == [15, 14, 16]


@pytest.mark.parametrize("tried", [
    [(1, 0.5), (2, -0.3), (3, -1.1)],
    [(3, -1.1), (2, -0.3), (1, 0.5)],
    [(2, -0.3), (1, 0.31)],
    [(1, 0.31), (2, -0.3)],
])
def test_best_code_picks_smallest_magnitude(tried):
    assert cmpbench.best_code(tried) == 2


@pytest.mark.parametrize("tried", [[(4, 0.2), (5, -0.2)], [(5, -0.2), (4, 0.2)], [(-3, 0.5), (-4, -0.5)]])
def test_best_code_tie_goes_to_the_lower_code(tried):
    assert cmpbench.best_code(tried) == min(code for code, _ in tried)


def test_best_code_of_nothing_fails():
    with pytest.raises(BenchError, match="no trim code was tried"):
        cmpbench.best_code([])


# offset figures

def test_offset_sample():
    figures = offset(offset_text())
    assert figures["raw_mv"] == pytest.approx(-83.5 * UNIT_MV)
    assert figures["residual_mv"] == pytest.approx(12.5 * UNIT_MV)
    assert figures["code"] == -1
    assert figures["residual_nominal_mv"] == pytest.approx(12.5 * UNIT_MV)
    assert figures["trim_step_mv"] == pytest.approx((1145.5 + 83.5) / 15 * UNIT_MV)
    assert figures["alterparam_drift_mv"] == 0
    assert figures["range_nominal_mv"] == pytest.approx((1145.5 + 83.5) * UNIT_MV)
    assert figures["range_mv"] == pytest.approx((1145.5 + 83.5) * UNIT_MV)
    assert figures["range_ratio"] == pytest.approx(1.0)


def test_raw_offset_keeps_sign():
    text = replace_line(offset_text(), "search 6 0 27 1.8 -84 -83 0", "search 6 0 27 1.8 83 84 0")
    assert offset(text)["raw_mv"] == pytest.approx(83.5 * UNIT_MV)


@pytest.mark.parametrize("lo, hi, passes", [(81, 82, True), (82, 83, False), (-83, -82, False), (-82, -81, True)])
def test_residual_at_the_limit(lo, hi, passes):
    text = replace_line(offset_text(), "search 7 -1 27 1.8 12 13 0", f"search 7 -1 27 1.8 {lo} {hi} 0")
    assert (offset(text)["residual_mv"] <= limit("offset.residual_mv")) is passes


def test_deck_code_differs_fails():
    text = replace_line(offset_text(), "code -1", "code -2")
    with pytest.raises(BenchError, match="computed trim code -2"):
        offset(text)


def test_deck_best_differs_fails():
    text = replace_line(offset_text(), "best -1", "best -2")
    text = replace_line(text, "search 7 -1 27 1.8 12 13 0", "search 7 -2 27 1.8 12 13 0")
    with pytest.raises(BenchError, match="kept trim code -2"):
        offset(text)


def test_better_neighbour_is_kept():
    text = replace_line(offset_text(), "search 3 -2 27 1.8 106 107 0", "search 3 -2 27 1.8 -10 -9 0")
    with pytest.raises(BenchError, match="kept trim code -1, the thresholds give -2"):
        offset(text)


# neighbours left unfinished

@pytest.mark.parametrize("old, new, passes", [
    ("search 3 -2 27 1.8 106 107 0", "search 3 -2 27 1.8 13 4096 0", True),
    ("search 3 -2 27 1.8 106 107 0", "search 3 -2 27 1.8 12 4096 0", False),
    ("search 4 0 27 1.8 -84 -83 0", "search 4 0 27 1.8 -4096 -12 0", True),
    ("search 4 0 27 1.8 -84 -83 0", "search 4 0 27 1.8 -4096 -11 0", False),
])
def test_unfinished_neighbour_at_the_limit(old, new, passes):
    # code -1 leaves 12.5 units and a tie goes to the lower code, so code -2 must be known to stay above
    # 12.5 units while code 0 may still reach them
    text = replace_line(offset_text(), old, new)
    if passes:
        assert offset(text) == offset(offset_text())
    else:
        with pytest.raises(BenchError, match="could still beat code -1"):
            offset(text)


@pytest.mark.parametrize("new, message", [
    ("search 3 -2 27 1.8 107 106 0", "not an interval"),
    ("search 3 -2 27 1.8 13 4097 0", "not an interval"),
    ("search 3 -2 27 1.8 13 4096 1", "undecided"),
    ("search 3 -2 27 1.8 nan 4096 0", "not a finite number"),
])
def test_broken_unfinished_neighbour_fails(new, message):
    with pytest.raises(BenchError, match=message):
        offset(replace_line(offset_text(), "search 3 -2 27 1.8 106 107 0", new))


def test_unfinished_code_fails():
    text = replace_line(offset_text(), "search 2 -1 27 1.8 12 13 0", "search 2 -1 27 1.8 12 4096 0")
    with pytest.raises(BenchError, match="kept trim code -1, the thresholds give 0"):
        offset(text)


def test_unfinished_search_elsewhere_fails():
    text = replace_line(offset_text(), "search 7 -1 27 1.8 12 13 0", "search 7 -1 27 1.8 12 4096 0")
    with pytest.raises(BenchError, match="'corner trimmed': the threshold lies at the edge"):
        offset(text)


def test_tie_with_the_lower_neighbour_takes_it():
    text = replace_line(offset_text(), "search 3 -2 27 1.8 106 107 0", "search 3 -2 27 1.8 -13 -12 0")
    with pytest.raises(BenchError, match="kept trim code -1, the thresholds give -2"):
        offset(text)


def test_tie_with_the_upper_neighbour_keeps_the_code():
    text = replace_line(offset_text(), "search 4 0 27 1.8 -84 -83 0", "search 4 0 27 1.8 12 13 0")
    assert offset(text)["code"] == -1


@pytest.mark.parametrize("shift, passes", [(1, True), (2, False), (-2, False)])
def test_mismatch_drift_across_alterparam(shift, passes):
    text = replace_line(offset_text(), "search 5 0 27 1.8 -84 -83 0", f"search 5 0 27 1.8 {-84 + shift} {-83 + shift} 0")
    if passes:
        assert offset(text)["alterparam_drift_mv"] == pytest.approx(shift * UNIT_MV)
    else:
        with pytest.raises(BenchError, match="mismatch changed across alterparam"):
            offset(text)


def test_end_of_range_with_offset_outside_fails():
    with pytest.raises(BenchError, match="beyond the trim range"):
        offset(offset_text("cmp_offset_end_of_range.dat"))


def test_end_of_range_with_offset_inside_passes():
    assert offset(offset_text("cmp_offset_end_inside.dat"))["code"] == 15


def test_end_of_range_negative_side():
    text = offset_text("cmp_offset_end_of_range.dat")
    mirrored = []
    for line in text.splitlines():
        words = line.split()
        if words[0] == "search":
            code, lo, hi = int(words[2]), int(words[5]), int(words[6])
            words[2], words[5], words[6] = str(-code), str(-hi), str(-lo)
        elif words[0] in ("code", "best"):
            words[1] = str(-int(words[1]))
        mirrored.append(words)
    mirrored[7][2:], mirrored[8][2:] = mirrored[8][2:], mirrored[7][2:]
    with pytest.raises(BenchError, match="beyond the trim range"):
        offset("\n".join(" ".join(words) for words in mirrored))


@pytest.mark.parametrize("old, new, message", [
    ("search 6 0 27 1.8 -84 -83 0", "search 6 0 27 1.8 -4096 -4095 0", "edge of the search range"),
    ("search 6 0 27 1.8 -84 -83 0", "search 6 0 27 1.8 -84 -82 0", "did not converge"),
    ("search 2 -1 27 1.8 12 13 0", "search 2 -1 27 1.8 12 13 1", "undecided"),
    ("search 0 0 27 1.8 -84 -83 0", "search 0 0 -40 1.8 -84 -83 0", "ran at -40 C"),
    ("search 7 -1 27 1.8 12 13 0", "search 7 -1 27 1.6 12 13 0", "ran at 27 C and 1.6 V"),
])
def test_search_checks(old, new, message):
    with pytest.raises(BenchError, match=message):
        offset(replace_line(offset_text(), old, new))


def test_corner_must_match_environment():
    with pytest.raises(BenchError, match="the corner is 100 C"):
        offset(offset_text(), corner_temp=100.0, corner_vdd=1.95)


@pytest.mark.parametrize("name, message", [
    ("cmp_offset_cut.dat", "garbled"),
    ("cmp_offset_nan.dat", "not a finite number"),
])
def test_broken_offset_files(name, message):
    with pytest.raises(BenchError, match=message):
        offset(offset_text(name))


def test_missing_search_line_fails():
    text = "\n".join(line for line in offset_text().splitlines() if not line.startswith("search 8"))
    with pytest.raises(BenchError, match="holds 8 searches"):
        offset(text)


def test_search_out_of_order_fails():
    text = replace_line(offset_text(), "search 3 -2 27 1.8 106 107 0", "search 4 -2 27 1.8 106 107 0")
    with pytest.raises(BenchError, match="search 4 found where search 3 was due"):
        offset(text)


# other widths and the range at the corner

def test_three_bits_by_hand():
    # threshold units of 0.1 V / 4096; every threshold is the middle of its search interval
    design = dict(DESIGN, trim_bits=3, trim_range_mv=8.0)
    figures = offset(offset_text("cmp_offset_bits3.dat"), design)
    assert figures["code"] == 3
    assert figures["trim_step_mv"] == pytest.approx((200.5 + 219.5) / 7 * UNIT_MV)
    assert figures["range_nominal_mv"] == pytest.approx(420 * UNIT_MV)
    assert figures["range_mv"] == pytest.approx((202.5 + 133.5) * UNIT_MV)
    assert figures["range_ratio"] == pytest.approx(336 / 420)
    assert figures["range_margin_mv"] == pytest.approx(336 * UNIT_MV - 8.0)
    assert figures["residual_mv"] == pytest.approx(58.5 * UNIT_MV)


def test_five_bits_by_hand():
    # a negative offset uses code -31 for the full scale, and the range counts in that direction
    design = dict(DESIGN, trim_bits=5, trim_range_mv=29.0)
    figures = offset(offset_text("cmp_offset_bits5.dat"), design)
    unit = 0.2 / 8192 * 1e3
    assert figures["code"] == -20
    assert figures["resolution_mv"] == pytest.approx(unit)
    assert figures["trim_step_mv"] == pytest.approx(1395 / 31 * unit)
    assert figures["range_nominal_mv"] == pytest.approx(1395 * unit)
    assert figures["range_mv"] == pytest.approx(1674 * unit)
    assert figures["range_ratio"] == pytest.approx(1.2)
    assert figures["residual_mv"] == pytest.approx(177.5 * unit)


def test_recorded_run_by_hand():
    # offset.dat of slow_cold sample 2 from `signoff run signoff/comparator.toml` at 6db8245 (extracted cell,
    # 5 bits, search over 0.2 V in 8192 units), with the code tried before its lower neighbour
    unit = 0.2 / 8192 * 1e3
    zero, full, raw, corner_full = (347 + 348) / 2, (-843 - 842) / 2, (357 + 358) / 2, (-566 - 565) / 2
    design = dict(DESIGN, trim_bits=5, trim_range_mv=29.0)
    figures = offset(offset_text("cmp_offset_slow_cold_sample2.dat"), design, corner_temp=-40.0, corner_vdd=1.6)
    assert (zero - full) * unit == pytest.approx(29.05, abs=0.01)
    assert figures["range_nominal_mv"] == pytest.approx((zero - full) * unit)
    assert figures["range_mv"] == pytest.approx((raw - corner_full) * unit)
    assert figures["range_mv"] == pytest.approx(22.53, abs=0.01)
    assert figures["range_ratio"] == pytest.approx(923 / 1190)
    assert figures["range_margin_mv"] == pytest.approx(923 * unit - 29.0)
    assert figures["trim_step_mv"] == pytest.approx(1190 / 31 * unit)
    assert figures["code"] == 8 and figures["code_computed"] == 9
    assert figures["residual_mv"] == pytest.approx(78.5 * unit)


def test_bracketed_search_gives_the_recorded_figures():
    # offset.dat of the same sample from `signoff run signoff/comparator.toml` at 5b47de8, where code 10 was
    # left unfinished once it could no longer beat code 8
    design = dict(DESIGN, trim_bits=5, trim_range_mv=29.0)
    bracketed = offset(offset_text("cmp_offset_slow_cold_sample2_bracket.dat"), design, corner_temp=-40.0, corner_vdd=1.6)
    recorded = offset(offset_text("cmp_offset_slow_cold_sample2.dat"), design, corner_temp=-40.0, corner_vdd=1.6)
    assert bracketed == recorded


@pytest.mark.parametrize("lo, hi, passes", [(-134, -133, True), (-126, -125, True), (-125, -124, False), (-120, -119, False)])
def test_range_margin_at_the_limit(lo, hi, passes):
    # 8 mV is 327.68 units, so a range of 327.5 units misses by 0.004 mV and 328.5 units meets it
    design = dict(DESIGN, trim_bits=3, trim_range_mv=8.0)
    text = replace_line(offset_text("cmp_offset_bits3.dat"), "search 8 7 -40 1.6 -134 -133 0", f"search 8 7 -40 1.6 {lo} {hi} 0")
    assert (offset(text, design)["range_margin_mv"] >= row_min("trim_range")) is passes


def test_range_the_wrong_way_at_the_corner_is_negative():
    design = dict(DESIGN, trim_bits=3, trim_range_mv=8.0)
    text = replace_line(offset_text("cmp_offset_bits3.dat"), "search 8 7 -40 1.6 -134 -133 0", "search 8 7 -40 1.6 300 301 0")
    figures = offset(text, design)
    assert figures["range_mv"] == pytest.approx(-98 * UNIT_MV)
    assert figures["range_ratio"] < 0 and figures["range_margin_mv"] < 0


def test_corner_full_scale_with_the_wrong_code_fails():
    text = replace_line(offset_text(), "search 8 -15 27 1.8 1145 1146 0", "search 8 15 27 1.8 1145 1146 0")
    with pytest.raises(BenchError, match="where 0, 0, -1 and -15 were due"):
        offset(text)


def test_corner_full_scale_at_the_edge_fails():
    text = replace_line(offset_text("cmp_offset_bits3.dat"), "search 8 7 -40 1.6 -134 -133 0", "search 8 7 -40 1.6 -4096 -4095 0")
    with pytest.raises(BenchError, match="'corner full scale': the threshold lies at the edge"):
        offset(text, dict(DESIGN, trim_bits=3))


def test_stale_deck_fails():
    with pytest.raises(BenchError, match="written for 4 trim bits and the design file holds 5"):
        offset(offset_text(), dict(DESIGN, trim_bits=5))


@pytest.mark.parametrize("old, new, message", [
    ("trim 4 15", "trim 4 31", "4 bits and full code 31 do not agree"),
    ("trim 4 15", "trim 0 0", "0 bits and full code 0 do not agree"),
    ("trim 4 15", "trim 4", "garbled"),
    ("trim 4 15", "", "lacks its corner, range or trim line"),
])
def test_broken_trim_line(old, new, message):
    with pytest.raises(BenchError, match=message):
        offset(replace_line(offset_text(), old, new))


# decks

def design_file(tmp_path, **values):
    path = tmp_path / "dldo.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in (DESIGN | values).items()))
    return path


@pytest.mark.parametrize("bits", [3, 4, 5])
def test_decks_follow_the_bit_count(tmp_path, bits):
    cmpbench.write_decks(design_file(tmp_path, trim_bits=bits), tmp_path / "out")
    offset_deck = (tmp_path / "out" / "offset.sp").read_text()
    decide_deck = (tmp_path / "out" / "decide.sp").read_text()
    nets = " ".join(f"tr{k}" for k in range(bits + 1))
    for deck in (offset_deck, decide_deck):
        assert deck.splitlines()[0].startswith("* comparator")
        assert "written by python3 -m dldo_sizer.cmpbench decks" in deck.splitlines()[1]
        assert f"xdut clk vref vfb up upb {nets} vsup vss cmp" in deck
        assert "@" not in deck
    assert f"let fullcode = {2 ** bits - 1}" in offset_deck
    assert f'echo "trim {bits} {2 ** bits - 1}" >> offset.dat' in offset_deck
    assert f"v{bits} tr{bits} 0 {{vs*(code < 0)}}" in offset_deck
    assert f"v{bits - 1} tr{bits - 1} 0 {{vs*(floor(mag/{2 ** (bits - 1)}) - 2*floor(mag/{2 ** bits}))}}" in offset_deck
    assert f"v{bits} tr{bits} 0 0" in decide_deck
    assert f"    let level = vnow*(floor(mag/{2 ** (bits - 1)}) - 2*floor(mag/{2 ** bits}))\n    alter v{bits - 1} dc=$&level" in offset_deck
    assert f"      let level = vnow\n    end\n    alter v{bits} dc=$&level" in offset_deck
    assert offset_deck.count(" dc=$&level") == bits + 1


@pytest.mark.parametrize("bits, step, range_mv, expected", [
    (4, 2.0, 29.0, (0.1, 4096)),
    (5, 2.0, 29.0, (0.2, 8192)),
    (3, 2.0, 79.0, (0.1, 4096)),
    (3, 2.0, 80.0, (0.2, 8192)),
    (7, 2.0, 29.0, (0.8, 32768)),
])
def test_search_range_holds_full_scale(bits, step, range_mv, expected):
    # the threshold at full scale may reach 1.5 steps a code plus the offset that the trim must cover
    span, full = cmpbench.search_range(dict(DESIGN, trim_bits=bits, trim_step_mv=step, trim_range_mv=range_mv))
    assert (span, full) == (pytest.approx(expected[0]), expected[1])
    assert span / full == pytest.approx(0.1 / 4096)


@pytest.mark.parametrize("range_mv, reach", [(29.0, 1188), (20.0, 819)])
def test_offset_deck_guesses_full_scale_from_the_trim_range(tmp_path, range_mv, reach):
    cmpbench.write_decks(design_file(tmp_path, trim_bits=5, trim_range_mv=range_mv), tmp_path / "out")
    deck = (tmp_path / "out" / "offset.sp").read_text()
    assert f"let reach = {reach}\n" in deck
    assert "let unit = 0.2/full" in deck


def test_decks_end_decisions_on_the_outputs_and_set_lines(tmp_path):
    cmpbench.write_decks(design_file(tmp_path), tmp_path / "out")
    offset_deck = (tmp_path / "out" / "offset.sp").read_text()
    decide_deck = (tmp_path / "out" / "decide.sp").read_text()
    assert "bud ud 0 v=v(up)-v(upb)" in offset_deck
    assert "stop when v(ud) > $&half when v(xdut.seta) > $&half" in offset_deck
    assert "stop when v(ud) < -$&half when v(xdut.setb) > $&half" in offset_deck
    assert "stop when v(up) > $&high when v(upb) < $&low when v(xdut.seta) > $&half" in decide_deck
    assert "stop when v(upb) > $&high when v(up) < $&low when v(xdut.setb) > $&half" in decide_deck
    for deck in (offset_deck, decide_deck):
        assert "tran 10p 50n 0 10p" in deck


def test_deck_with_unknown_field_fails(tmp_path):
    templates = tmp_path / "benches"
    templates.mkdir()
    (templates / "offset.sp").write_text("* comparator\n* template\nxdut @trim_nets@ @widths@ cmp\n")
    (templates / "decide.sp").write_text("* comparator\n* template\nxdut @trim_nets@ cmp\n")
    with pytest.raises(BenchError, match="no value for @widths@"):
        cmpbench.write_decks(design_file(tmp_path), tmp_path / "out", templates)


def test_deck_template_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="offset.sp is missing"):
        cmpbench.write_decks(design_file(tmp_path), tmp_path / "out", tmp_path)


@pytest.mark.parametrize("values, message", [
    ({"trim_bits": 0}, "trim_bits must be positive"),
    ({"trim_bits": 4.5}, "trim_bits must be an integer"),
    ({"trim_step_mv": '"2"'}, "trim_step_mv must be a number"),
])
def test_decks_refuse_a_bad_design(tmp_path, capsys, values, message):
    path = design_file(tmp_path, **values)
    assert cmpbench.main(["decks", "--sizes", str(path), "--out", str(tmp_path / "out")]) == 2
    assert message in capsys.readouterr().err


def test_decks_refuse_a_missing_key(tmp_path, capsys):
    path = tmp_path / "dldo.toml"
    path.write_text("trim_bits = 4\ntrim_unit_w_um = 0.84\ntrim_step_mv = 2\n")
    assert cmpbench.main(["decks", "--sizes", str(path), "--out", str(tmp_path / "out")]) == 2
    assert "missing key trim_range_mv" in capsys.readouterr().err


# command line

def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    (tmp_path / "offset.dat").write_text(offset_text())
    monkeypatch.setattr(cmpbench.trim, "DESIGN", design_file(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert cmpbench.main(["offset", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "code = -1" in lines
    assert all(" = " in line for line in lines)


def test_main_stale_deck(tmp_path, capsys, monkeypatch):
    (tmp_path / "offset.dat").write_text(offset_text())
    monkeypatch.setattr(cmpbench.trim, "DESIGN", design_file(tmp_path, trim_bits=5))
    assert cmpbench.main(["offset", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and "the deck is stale" in lines[0]


def test_main_missing_design(tmp_path, capsys, monkeypatch):
    (tmp_path / "offset.dat").write_text(offset_text())
    monkeypatch.setattr(cmpbench.trim, "DESIGN", tmp_path / "none.toml")
    assert cmpbench.main(["offset", str(tmp_path)]) == 1
    assert "none.toml: not found" in capsys.readouterr().out


def test_main_missing_file(tmp_path, capsys):
    assert cmpbench.main(["offset", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error:") and "offset.dat is missing" in lines[0]


def test_main_garbled_file(tmp_path, capsys):
    (tmp_path / "offset.dat").write_text(offset_text("cmp_offset_cut.dat"))
    assert cmpbench.main(["offset", str(tmp_path)]) == 1
    assert len(capsys.readouterr().out.splitlines()) == 1


def test_main_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cmpbench.main(["decide"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out


# decide waveforms

PERIOD = 100e-9
FIRST_EDGE = 0.5e-9
EDGES = 6


def waveform(rise_ns=0.4, fall_ns=0.35, iq_ua=0.6, kick_up_mv=0.5, kick_down_mv=0.5, vdd=1.8, stuck=False):
    rows = []
    times = sorted({t for k in range(EDGES + 1) for t in edge_times(k, rise_ns, fall_ns)} | {0.0, 505e-9})
    for t in times:
        if t > 505e-9:
            continue
        rows.append([t, clock(t, vdd), level_up(t, rise_ns, fall_ns, vdd, stuck), 0.0, reference(t), feedback(t, kick_up_mv, kick_down_mv),
                     -iq_ua * 1e-6])
        rows[-1][3] = vdd - rows[-1][2]
    header = " " + "  ".join(cmpbench.STIFF_COLUMNS)
    return header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


def edge_times(k, rise_ns, fall_ns):
    start = FIRST_EDGE + k * PERIOD
    delay = (rise_ns if k % 2 else fall_ns) * 1e-9
    points = [start - 1e-12, start, start + 0.1e-9, start + 50e-9, start + 50.1e-9, start + 75e-9, start + 76e-9]
    points += [start + 0.05e-9 + delay - 10e-12, start + 0.05e-9 + delay + 10e-12]
    points += [start + 0.05e-9 + s * 0.05e-9 for s in range(40)]
    return points


def clock(t, vdd):
    phase = (t - FIRST_EDGE) % PERIOD if t >= FIRST_EDGE else -1
    if phase < 0:
        return 0.0
    if phase < 0.1e-9:
        return vdd * phase / 0.1e-9
    if phase < 50e-9:
        return vdd
    if phase < 50.1e-9:
        return vdd * (1 - (phase - 50e-9) / 0.1e-9)
    return 0.0


def reference(t):
    return 0.801 if int((t - 75e-9) // PERIOD) % 2 == 0 and t >= 75e-9 else 0.799


def level_up(t, rise_ns, fall_ns, vdd, stuck):
    if t < FIRST_EDGE:
        return 0.8
    k = int((t - FIRST_EDGE) // PERIOD)

    def level(j):
        return vdd if j % 2 == 1 and not stuck else 0.0

    before, after = (0.8 if k == 0 else level(k - 1)), level(k)
    cross = FIRST_EDGE + k * PERIOD + 0.05e-9 + (rise_ns if after else fall_ns) * 1e-9
    if t <= cross - 10e-12:
        return before
    if t >= cross + 10e-12:
        return after
    return before + (after - before) * (t - cross + 10e-12) / 20e-12


def feedback(t, kick_up_mv, kick_down_mv):
    if t < FIRST_EDGE:
        return 0.8
    k = int((t - FIRST_EDGE) // PERIOD)
    phase = t - FIRST_EDGE - k * PERIOD
    kick = (kick_up_mv if k % 2 else kick_down_mv) * 1e-3
    return 0.8 - kick if 0.2e-9 <= phase < 50e-9 else 0.8


def decide_dat(vdd=1.8):
    return f"range 0.1 4096\nsearch 27 {vdd} -49 -48 0\nfeed 1e9 10p\n"


def decide(**shape):
    text = waveform(**shape)
    return cmpbench.decide_figures(decide_dat(), text, text)


def test_decide_synthetic():
    figures = decide()
    assert figures["t_up_ns"] == pytest.approx(0.4, abs=1e-3)
    assert figures["t_down_ns"] == pytest.approx(0.35, abs=1e-3)
    assert figures["iq_ua"] == pytest.approx(0.6)
    assert figures["kickback_mv"] == pytest.approx(0.5)


@pytest.mark.parametrize("rise, fall", [(0.6, 0.3), (0.3, 0.6)])
def test_decision_time_is_worst_edge(rise, fall):
    assert decide(rise_ns=rise, fall_ns=fall)["t_decide_ns"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("delay, passes", [(9.98, True), (10.02, False)])
def test_decision_time_at_the_limit(delay, passes):
    assert (decide(rise_ns=delay)["t_decide_ns"] <= limit("decide.t_decide_ns")) is passes


@pytest.mark.parametrize("iq, passes", [(2.99, True), (3.01, False)])
def test_current_at_the_limit(iq, passes):
    assert (decide(iq_ua=iq)["iq_ua"] <= limit("decide.iq_ua")) is passes


@pytest.mark.parametrize("up, down", [(0.7, 0.9), (0.9, 0.7)])
def test_kickback_is_worst_decision(up, down):
    assert decide(kick_up_mv=up, kick_down_mv=down)["kickback_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("kick, passes", [(0.99, True), (1.01, False)])
def test_kickback_at_the_limit(kick, passes):
    assert (decide(kick_up_mv=kick)["kickback_mv"] <= limit("decide.kickback_mv")) is passes


def test_stuck_decision_fails():
    with pytest.raises(BenchError, match="is UP low, not high"):
        decide(stuck=True)


def test_late_decision_is_reported():
    assert decide(rise_ns=60.0)["t_decide_ns"] == pytest.approx(60.0, abs=1e-3)


def test_decide_garbled_table():
    text = waveform()
    lines = text.splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:30]
    with pytest.raises(BenchError, match="garbled"):
        cmpbench.decide_figures(decide_dat(), "\n".join(lines), text)


def test_decide_nan_in_table():
    text = waveform()
    lines = text.splitlines()
    words = lines[len(lines) // 2].split()
    words[6] = "nan"
    lines[len(lines) // 2] = " ".join(words)
    with pytest.raises(BenchError, match="not a finite number"):
        cmpbench.decide_figures(decide_dat(), text, "\n".join(lines))


def test_decide_wrong_columns():
    text = waveform().replace("i(vsup)", "i(vdd)", 1)
    with pytest.raises(BenchError, match="columns"):
        cmpbench.decide_figures(decide_dat(), text, text)


def test_decide_missing_file(tmp_path, capsys):
    (tmp_path / "decide.dat").write_text(decide_dat())
    (tmp_path / "decide_stiff.dat").write_text(waveform())
    assert cmpbench.main(["decide", str(tmp_path)]) == 1
    assert "decide_kick.dat is missing" in capsys.readouterr().out


def test_decide_unconverged_threshold():
    text = waveform()
    with pytest.raises(BenchError, match="did not converge"):
        cmpbench.decide_figures("range 0.1 4096\nsearch 27 1.8 -49 -46 0\nfeed 1e9 10p\n", text, text)


# hand estimate of the decision time at tt

def test_decision_time_against_hand_estimate():
    # Every device figure comes from `ngspice -b tests/cases/cmp_latch_probe.sp` in the project root (tt, 27 C,
    # no mismatch); the overlaps are cgdo times W from the model listing, about 0.25 fF/um.
    vdd = 1.8
    overdrive = 1e-3
    edge = 0.05e-9                      # CLK 50 % to full swing, 0.1 ns rise in benches/decide.sp
    side_current = 135.2e-6 / 2         # xtail id with p and q at 1.3 V
    gm_input = 2 * 449e-6               # xin1 gm at that bias, two devices a side
    c_p = 7.4e-15                       # p node, input-pair current over dv(p)/dt at 0.65 ns
    vth_n = 0.963                       # xn vth with its source at 1.8 V
    vth_p = 0.710                       # xp vth, same op
    c_out = 0.44e-15 + 0.57e-15 + 0.70e-15 + 0.45e-15 + 0.30e-15   # xnb, xpb, xia cgg, drain overlaps, cross cgd
    gm_latch = 102.6e-6 + 55.0e-6       # xna and xpa gm at the metastable op, CLK high
    buffers = 2 * 50e-12                # xia and the nor2, about one FO4 delay each at tt

    integration = (c_p * vth_n + c_out * vth_p) / side_current
    start = gm_input * overdrive / side_current * vth_p
    tau = c_out / gm_latch
    regeneration = tau * math.log(vdd / 2 / start)
    estimate = edge + integration + regeneration + buffers

    figures = dict(line.split(" = ") for line in (CASES / "cmp_decide_tt.txt").read_text().splitlines() if " = " in line)
    simulated = float(figures["t_decide_ns"]) * 1e-9
    assert 0.7 < simulated / estimate < 1.45
