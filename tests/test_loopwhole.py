import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dldo_sizer import decisions
from dldo_sizer import loopbench as loop
from dldo_sizer import loopwhole as whole
from dldo_sizer import registerbench as register
from dldo_sizer.sizing import load_design

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in whole.CELLS]
SIZES = load_design(keys=loop.KEYS)
CAPS = {net: 10.0 for net in register.SPINE_NETS} | {"link": 1.0, "end": 2.0, "pattern": 3.0, "gate": 4.0}
BUFFER = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
OPEN_OUTPUT = re.compile(r"^(code|top\d+|bottom\d+|spare\d+|pat_[fc]\d+|gclk_c|upq_c|load_c)$")


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(cell.read_text() for cell in CELLS) + BUFFER)
    return path


def segment(preset=None):
    found = whole.first_point("tt", loop.LIGHT, SIZES)
    if preset is not None:
        found.preset = preset
    return found


def deck(netlist, active=(0, 1), preset=None, caps=CAPS):
    return whole.whole_deck(SIZES, "header.spice", str(netlist), segment(preset), -1, 1.8, active, caps, "whole.txt")


def elements(text):
    """Name, nodes and cell of every instance and two-terminal element of a deck."""
    lines = []
    for line in text.split(".control")[0].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and line[0].lower() in "xvicb":
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "x":
            found[words[0]] = (words[1:-1], words[-1])
        else:
            found[words[0]] = (words[1:3], None)
    return found


def pins(text, name, netlist):
    nodes, cell = elements(text)[name]
    return dict(zip(register.ports(netlist, cell), nodes))


# the point

def test_light_point_is_the_first_point_without_added_capacitance():
    found = whole.first_point("tt", loop.LIGHT, SIZES)
    full = loop.segments("tt", loop.LIGHT, SIZES)[0]
    assert found.cuser == 0 and len(found.points) == 1
    assert found.points[0].iload == pytest.approx(loop.LIGHT)
    assert found.points[0].start_edge == full.points[0].start_edge
    assert found.stop_edge == full.points[0].start_edge + loop.READ + 1
    assert len(full.points) == loop.LIGHT_POINTS


@pytest.mark.parametrize("offset", [0.0, -2e-3])
def test_heavy_point_is_the_first_point_of_the_bench_with_its_offset(offset):
    found = whole.first_point("tt", loop.HEAVY, SIZES, offset=offset)
    (full,) = loop.segments("tt", loop.HEAVY, SIZES, offset=offset)
    assert found.cuser == 0 and len(found.points) == 1 and len(full.points) == 2
    assert found.points[0].iload == pytest.approx(loop.HEAVY)
    assert found.preset == full.preset > 0
    assert found.stop_edge == full.points[0].start_edge + loop.READ + 1


def test_load_without_a_point_fails():
    with pytest.raises(loop.BenchError):
        whole.first_point("tt", 1e-3, SIZES)


# groups that switch

@pytest.mark.parametrize("lowest, highest, margin, groups", [
    (12, 25, 2, [0, 1]),
    (20, 22, 0, [1]),
    (15, 16, 0, [0, 1]),
    (16, 17, 0, [0, 1]),
    (19, 25, 2, [1]),
    (18, 25, 2, [0, 1]),
    (13, 13, 2, []),
    (44, 50, 0, [2, 3]),
])
def test_toggled_groups(lowest, highest, margin, groups):
    assert whole.toggled_groups(lowest, highest, SIZES, margin) == groups


@pytest.mark.parametrize("lowest, highest", [(-1, 10), (10, 51), (20, 12)])
def test_code_outside_the_fine_section_fails(lowest, highest):
    with pytest.raises(whole.BenchError):
        whole.toggled_groups(lowest, highest, SIZES)


def table(codes, vdd=1.8):
    """A clock of the loop's period and a code that takes each value a quarter period after its rising edge."""
    time = np.arange(0, loop.edge(len(codes)), 1e-9)
    clock = np.where(((time - loop.FIRST_EDGE) % loop.PERIOD < loop.PERIOD / 2) & (time >= loop.FIRST_EDGE - 1e-12),
                     vdd, 0.0)
    index = np.clip(((time - loop.FIRST_EDGE) // loop.PERIOD).astype(int), 0, len(codes) - 1)
    code = np.array(codes, dtype=float)[index]
    code[time < loop.FIRST_EDGE] = 0.0
    return {"time": time, "v(clk)": clock, "v(code)": code}


@pytest.mark.parametrize("codes", [[0, 25, 24, 23, 22, 23, 22, 23], [0, 22, 23, 24, 25, 24, 25, 24]])
def test_fine_range_from_the_preset_on_in_both_orders(codes):
    assert whole.fine_range(table(codes), 1.8, 0, SIZES) == (22, 25)


def test_fine_range_less_the_coarse_code():
    found = table([0, 25 + 13 * 3, 24 + 13 * 3, 25 + 13 * 3])
    assert whole.fine_range(found, 1.8, 3, SIZES) == (24, 25)


def test_code_between_whole_numbers_fails():
    found = table([0, 25, 24.5, 24])
    with pytest.raises(decisions.DecisionError):
        whole.fine_range(found, 1.8, 0, SIZES)


def test_missing_code_column_fails():
    found = table([0, 25, 24])
    del found["v(code)"]
    with pytest.raises(decisions.DecisionError):
        whole.fine_range(found, 1.8, 0, SIZES)


# coarse steps and late reversals

@pytest.mark.parametrize("lowest, highest", [(0, 30), (20, 50), (0, 50)])
def test_fine_code_within_the_section_keeps_the_coarse_code(lowest, highest):
    whole.check_coarse(lowest, highest, 17, SIZES, "mixed")


@pytest.mark.parametrize("lowest, highest", [(-1, 30), (20, 51), (-1, 51)])
def test_fine_code_past_an_end_is_a_coarse_step(lowest, highest):
    with pytest.raises(whole.BenchError, match="coarse step from coarse code 17"):
        whole.check_coarse(lowest, highest, 17, SIZES, "mixed")


def turning(reverse_at, up_first=True, periods=40):
    """A table whose decision turns at the rising edge reverse_at, with the code counting towards it."""
    codes = [0] + [100 + index for index in range(1, periods)]
    found = table(codes)
    index = np.clip(((found["time"] - loop.FIRST_EDGE) // loop.PERIOD).astype(int), 0, periods - 1)
    up = np.where(index < reverse_at, up_first, not up_first).astype(float) * 1.8
    return found | {"v(up)": up}


@pytest.mark.parametrize("up_first", [True, False])
def test_reversal_in_time_keeps_the_segment(up_first):
    point = whole.first_point("tt", loop.HEAVY, SIZES)
    last = point.points[0].start_edge - loop.SETTLE
    assert whole.late_reversal(turning(last, up_first), point, 1.8) is None
    assert whole.late_reversal(turning(last - 3, up_first), point, 1.8) is None


@pytest.mark.parametrize("up_first", [True, False])
def test_late_reversal_gives_the_code_reached(up_first):
    point = whole.first_point("tt", loop.HEAVY, SIZES)
    late = point.points[0].start_edge - loop.SETTLE + 1
    assert whole.late_reversal(turning(late, up_first), point, 1.8) == 100 + late - 1


def test_no_reversal_is_left_to_the_measurement():
    point = whole.first_point("tt", loop.HEAVY, SIZES)
    assert whole.late_reversal(turning(100), point, 1.8) is None


# figures of one run

def transient(path, pattern, point, vdd=1.8):
    """A wrdata file of the point's segment: UP high up to edge 6, then the pattern repeated, and VOUT rising
    by 0.1 mV at every rising CLK edge."""
    periods = point.stop_edge
    time = np.arange(0, loop.edge(periods), 1e-9)
    index = np.clip(((time - loop.FIRST_EDGE) // loop.PERIOD).astype(int), 0, periods - 1)
    since = time - loop.FIRST_EDGE - index * loop.PERIOD
    clock = np.where((since < loop.PERIOD / 2) & (time >= loop.FIRST_EDGE), vdd, 0.0)
    ups = [1] * 6 + [pattern[k % len(pattern)] for k in range(periods)]
    up = np.array(ups, dtype=float)[index] * vdd
    vout = 0.8 + 1e-4 * index
    code = np.full(len(time), 450.0)
    columns = {"time": time, "v(clk)": clock, "v(up)": up, "v(vout)": vout, "v(code)": code,
               "i(vinput)": np.full(len(time), -2e-3), "i(vlogic)": np.full(len(time), -1e-6)}
    rows = [" ".join(columns)] + [" ".join(f"{columns[name][k]:.9e}" for name in columns) for k in range(len(time))]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("pattern, mode", [([0, 1], 1), ([0, 1, 1, 0, 0, 1], 0), ([1, 0, 0, 1, 1, 0], 0)])
def test_every_figure_is_measured_with_one_mode_and_with_mixed_run_lengths(tmp_path, pattern, mode):
    point = whole.first_point("tt", loop.HEAVY, SIZES)
    transient(tmp_path / "mixed.txt", pattern, point)
    found, _ = whole.measured(tmp_path, "mixed", point, 1.8, SIZES)
    whole.check_figures(found.figures, "mixed")
    assert found.figures["mode"] == mode and bool(found.error) == (mode == 0)
    assert found.figures["ripple_settled_mv"] == pytest.approx(0.1 * (loop.READ - 1), abs=1e-6)


def test_missing_transient_fails(tmp_path):
    point = whole.first_point("tt", loop.HEAVY, SIZES)
    with pytest.raises(decisions.DecisionError, match="missing"):
        whole.measured(tmp_path, "mixed", point, 1.8, SIZES)


# deck

def test_deck_fills_every_field_and_holds_the_chosen_groups(netlist):
    text = deck(netlist)
    assert "@" not in text
    found = elements(text)
    assert [name for name in found if name.startswith("xg")] == ["xg0", "xg1"]
    assert found["xtop"][1] == "ctrl_top" and found["xcore"][1] == "dldo_core"
    assert "d_cosim" not in text and "adc_bridge" not in text
    assert text.index("xcore") < text.index("vinput")


def test_every_pin_is_connected_and_every_open_net_is_an_output(netlist):
    text = deck(netlist)
    found = elements(text)
    for name, (nodes, cell) in found.items():
        if cell:
            assert len(nodes) == len(register.ports(netlist, cell)), name
    uses = {}
    for nodes, _ in found.values():
        for node in nodes:
            uses[node] = uses.get(node, 0) + 1
    single = sorted(node for node, count in uses.items() if count == 1 and node != "0")
    assert single and all(OPEN_OUTPUT.match(node) for node in single), single
    for net in ("rst_n", "mode", "clk_reg", "up", "gclk_f", "upq_f", "load_f", "vstim", "vdd_top", "vdd_g0",
                "vdd_g1"):
        assert uses.get(net, 0) >= 2, net


def test_gate_lines_of_the_transistor_level_groups_reach_the_core(netlist):
    text = deck(netlist)
    core = pins(text, "xcore", netlist)
    groups = {index: pins(text, f"xg{index}", netlist) for index in (0, 1)}
    for bit in range(32):
        assert groups[bit // 16][f"GATE_N[{bit % 16}]"] == core[f"GF{bit}"] == f"gf{bit}"
    assert pins(text, "xtop", netlist)["CLK"] == core["CLK_REG"]
    assert pins(text, "xtop", netlist)["UP"] == core["UP"]


def test_idle_groups_hold_the_levels_of_the_preset_code(netlist):
    text = deck(netlist)
    core = pins(text, "xcore", netlist)
    top = pins(text, "xtop", netlist)
    upper = pins(text, "xg1", netlist)
    assert all(core[f"GF{bit}"] == "vstim" for bit in range(32, SIZES["fine_bits"]))
    assert all(core[f"GC{bit}"] == "vstim" for bit in range(SIZES["coarse_bits"]))
    assert upper["ABOVE"] == "vss" and pins(text, "xg0", netlist)["BELOW"] == "vstim"
    assert top["F_TOP_N"] == "vstim" and top["F_BOTTOM"] == "bottom0"
    assert top["C_BOTTOM"] == "vss" and top["C_TOP_N"] == "vstim"
    assert all(top[f"PRESET[{bit}]"] == "vss" for bit in range(loop.preset_bits(SIZES)))
    # PAT carries the preset's half code, as the register bench ties it
    half = SIZES["fine_bits"] // 2
    assert [upper[f"PAT[{bit}]"] for bit in range(16)] == ["vstim" if 16 + bit < half else "vss" for bit in range(16)]


def test_idle_group_below_holds_its_bits_set(netlist):
    text = deck(netlist, active=(1,), preset=3)
    core = pins(text, "xcore", netlist)
    top = pins(text, "xtop", netlist)
    group = pins(text, "xg1", netlist)
    assert all(core[f"GF{bit}"] == "vss" for bit in range(16))
    assert group["BELOW"] == "vstim" and top["F_BOTTOM"] == "vstim"
    assert [core[f"GC{bit}"] for bit in range(4)] == ["vss", "vss", "vss", "vstim"]
    assert top["C_BOTTOM"] == "vstim"
    assert [top[f"PRESET[{bit}]"] for bit in range(3)] == ["vstim", "vstim", "vss"]


def test_heavy_point_holds_the_coarse_lines_and_preset_at_its_coarse_code(netlist):
    point = whole.first_point("tt", loop.HEAVY, SIZES)
    text = whole.whole_deck(SIZES, "header.spice", str(netlist), point, -1, 1.8, (1,), CAPS, "whole.txt")
    core = pins(text, "xcore", netlist)
    top = pins(text, "xtop", netlist)
    code = point.preset
    assert 0 < code < SIZES["coarse_bits"]
    assert [core[f"GC{bit}"] for bit in range(SIZES["coarse_bits"])] == ["vss"] * code + ["vstim"] * (
        SIZES["coarse_bits"] - code)
    assert [top[f"PRESET[{bit}]"] for bit in range(loop.preset_bits(SIZES))] == [
        "vstim" if code >> bit & 1 else "vss" for bit in range(loop.preset_bits(SIZES))]
    assert top["C_BOTTOM"] == "vstim" and top["C_TOP_N"] == "vstim"
    assert all(core[f"GF{bit}"] == "vss" for bit in range(16))


def test_code_expression_gives_the_preset_code(netlist):
    text = deck(netlist, active=(1,), preset=3)
    expression = re.search(r"^bcode code 0 v=(.*)$", text, re.MULTILINE).group(1)
    half = SIZES["fine_bits"] // 2
    levels = {"vstim": 1.8, "vss": 0.0} | {f"gf{bit}": 0.0 if bit < half else 1.8 for bit in range(16, 32)}
    value = eval(re.sub(r"v\((\w+)\)", lambda match: str(levels[match.group(1)]), expression.replace("{vdd}", "1.8")))
    assert value == pytest.approx(half + SIZES["coarse_ratio"] * 3)


def test_route_loads_sit_on_the_transistor_level_nets(netlist):
    text = deck(netlist)
    loads = dict(re.findall(r"^cw_(\S+) \S+ vss (\S+)$", text, re.MULTILINE))
    assert float(loads["gf25"]) == pytest.approx(4e-15) and float(loads["clk_reg"]) == pytest.approx(10e-15)
    assert float(loads["bottom1"]) == pytest.approx(1e-15) and "gf40" not in loads
    assert len([net for net in loads if net.startswith("pat_")]) == SIZES["fine_bits"] + SIZES["coarse_bits"]


@pytest.mark.parametrize("active", [(0,), (2, 3), (), (0, 1, 4)])
def test_groups_that_miss_the_preset_code_fail(netlist, active):
    with pytest.raises(whole.BenchError):
        deck(netlist, active=active)


@pytest.mark.parametrize("cell", whole.CELLS + (whole.BUFFER,))
def test_missing_cell_fails(tmp_path, cell):
    path = tmp_path / "cells.spice"
    path.write_text("".join(other.read_text() for other in CELLS if other.stem != cell)
                    + (BUFFER if cell != whole.BUFFER else ""))
    with pytest.raises(register.BenchError, match=cell):
        deck(path)


def test_cell_with_a_pin_the_bench_does_not_drive_fails(tmp_path):
    path = tmp_path / "cells.spice"
    text = "".join(cell.read_text() for cell in CELLS) + BUFFER
    path.write_text(text.replace(".subckt ctrl_group ABOVE", ".subckt ctrl_group EXTRA ABOVE"))
    with pytest.raises(register.BenchError, match="EXTRA"):
        deck(path)


# comparison

FIGURES = {"mode": 1, "ripple_mv": 14.2, "ripple_settled_mv": 8.1, "dc_error_mv": 1.7, "dc_error_signed_mv": 1.7}


def printed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_equal_runs_agree():
    found = printed(whole.compare(FIGURES, dict(FIGURES)))
    assert found["agree"] == 1 and found["mode_equal"] == 1
    assert found["mixed_ripple_mv"] == found["whole_ripple_mv"] == pytest.approx(14.2)


@pytest.mark.parametrize("name", ["ripple_mv", "dc_error_signed_mv"])
@pytest.mark.parametrize("sign", [1, -1])
def test_difference_just_inside_and_past_the_tolerance_in_both_orders(name, sign):
    for change, expected in ((0.999, 1), (1.001, 0)):
        other = dict(FIGURES, **{name: FIGURES[name] + sign * change})
        for mixed, transistor in ((FIGURES, other), (other, FIGURES)):
            assert printed(whole.compare(mixed, transistor))["agree"] == expected


def test_dc_error_of_opposite_sign_does_not_agree():
    other = dict(FIGURES, dc_error_mv=0.6, dc_error_signed_mv=-0.6)
    low = dict(FIGURES, dc_error_mv=0.6, dc_error_signed_mv=0.6)
    assert printed(whole.compare(low, other))["agree"] == 0


def test_settled_ripple_is_printed_but_not_judged():
    other = dict(FIGURES, ripple_settled_mv=FIGURES["ripple_settled_mv"] + 3)
    found = printed(whole.compare(FIGURES, other))
    assert found["ripple_settled_difference_mv"] == pytest.approx(3) and found["agree"] == 1


@pytest.mark.parametrize("mode", [0, 2])
def test_other_mode_does_not_agree(mode):
    other = dict(FIGURES, mode=mode)
    for mixed, transistor in ((FIGURES, other), (other, FIGURES)):
        found = printed(whole.compare(mixed, transistor))
        assert found["agree"] == 0 and found["mode_equal"] == 0


@pytest.mark.parametrize("name", list(whole.FIGURES))
def test_missing_figure_fails(name):
    other = {key: value for key, value in FIGURES.items() if key != name}
    for mixed, transistor in ((FIGURES, other), (other, FIGURES)):
        with pytest.raises(whole.BenchError, match=name):
            whole.compare(mixed, transistor)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.7", None, True])
def test_figure_that_is_not_a_finite_number_fails(value):
    with pytest.raises(whole.BenchError):
        whole.compare(FIGURES, dict(FIGURES, dc_error_signed_mv=value))


# configuration

def test_configuration_adds_a_bench_for_each_load():
    config = tomllib.loads((ROOT / "signoff" / "loop_whole.toml").read_text())
    assert config["include"] == "signoff/dldo.toml"
    light, heavy = config["bench"]
    assert light["name"] == "loop_whole" and light["command"] == "python3 -m dldo_sizer.loopwhole"
    assert heavy["name"] == "loop_whole_heavy" and heavy["command"] == "python3 -m dldo_sizer.loopwhole --load heavy"
    for bench in (light, heavy):
        assert bench["cell"] == list(whole.CELLS) + [whole.BUFFER]
    assert whole.LOADS == {"light": loop.LIGHT, "heavy": loop.HEAVY}


def test_unknown_load_is_refused():
    with pytest.raises(SystemExit) as stop:
        whole.main(["--load", "2m"])
    assert stop.value.code == 2


def test_outside_signoff_it_refuses_to_run(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert whole.main([]) == 2
    assert "signoff" in capsys.readouterr().err
