import math
import shutil
from pathlib import Path

import pytest

from dldo_sizer import registerbench as bench

CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "register_tt.txt"
SIZES = {"fine_bits": 50, "coarse_bits": 46, "coarse_ratio": 13}


def good_text():
    return GOOD.read_text()


def results(text=None):
    return bench.parse(text if text is not None else good_text())


def scaled(found, run, part, factor):
    changed = {key: dict(value) for key, value in found.items()}
    read, first = changed[run][part]
    changed[run][part] = (read * factor, first * factor)
    return changed


def test_good_output():
    lines, by_position = bench.figures(SIZES, results())
    values = dict(line.split(" = ") for line in lines)
    totals = {name: by_position[name]["total"] for name in bench.POSITIONS}
    assert float(values["iq_ua"]) == pytest.approx(max(totals.values()) * 1e6, abs=1e-4)
    for name in bench.POSITIONS:
        parts = by_position[name]
        assert parts["total"] == pytest.approx(sum(parts[key] for key in bench.PARTS))
        assert 1e-6 < parts["total"] < 100e-6


def test_idle_counts_follow_the_sizes():
    inside, boundary, step = bench.positions(SIZES)
    assert (inside.bit, inside.active) == (25, [1])
    assert (boundary.bit, boundary.active) == (31, [1, 2])
    assert (step.bit, step.active) == (49, [3])
    assert bench.idle_counts(SIZES, boundary) == (2, 3)
    other = {"fine_bits": 64, "coarse_bits": 106, "coarse_ratio": 8}
    assert [position.bit for position in bench.positions(other)] == [33, 31, 63]


@pytest.mark.parametrize("run", bench.RUNS)
def test_missing_run_fails(run):
    text = "\n".join(line for line in good_text().splitlines() if not line.startswith(f"measure {run} "))
    with pytest.raises(bench.BenchError, match=run):
        bench.parse(text)


def test_missing_part_fails():
    text = "\n".join(line for line in good_text().splitlines() if not line.startswith("measure step group3 "))
    with pytest.raises(bench.BenchError, match="group3"):
        bench.figures(SIZES, bench.parse(text))


@pytest.mark.parametrize("line", ["measure inside top -9.0E-13", "measure inside top abc -9.0E-13",
                                  "measure inside top -9.0E-13 -9.0E-13 extra"])
def test_garbled_line_fails(line):
    with pytest.raises(bench.BenchError):
        bench.parse(good_text().replace("measure inside top", "measure inside spare", 1) + "\n" + line)


@pytest.mark.parametrize("word", ["nan", "NaN", "inf"])
def test_not_finite_fails(word):
    text = good_text().splitlines()
    text = [line if not line.startswith("measure boundary group2 ") else f"measure boundary group2 {word} -1e-12"
            for line in text]
    with pytest.raises(bench.BenchError, match="finite|number"):
        bench.parse("\n".join(text))


def test_twice_given_fails():
    line = next(line for line in good_text().splitlines() if line.startswith("measure inside top "))
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse(good_text() + "\n" + line)


def test_unknown_run_fails():
    with pytest.raises(bench.BenchError, match="unknown run"):
        bench.parse(good_text() + "\nmeasure elsewhere top -1e-12 -1e-12")


@pytest.mark.parametrize("order", [("inside", "step"), ("step", "inside")])
def test_worst_of_unequal_positions_in_both_orders(order):
    assert bench.worst({order[0]: 2.0, order[1]: 3.0}) == (order[1], 3.0)
    assert bench.worst({order[0]: 3.0, order[1]: 2.0}) == (order[0], 3.0)


@pytest.mark.parametrize("run, group", [("inside", "group1"), ("step", "group3")])
def test_worst_follows_a_raised_position(run, group):
    found = scaled(results(), run, group, 3.0)
    lines, by_position = bench.figures(SIZES, found)
    worst = max(by_position, key=lambda name: by_position[name]["total"])
    assert worst == run
    assert f"worst_position = {bench.POSITIONS.index(run) + 1}" in lines


def test_settling_just_within_and_just_past_the_tolerance():
    found = results()
    for run in bench.POSITIONS + bench.IDLE_RUNS:
        for part, (read, first) in found[run].items():
            if part != "pins":
                found[run][part] = (read, read)
    bench.figures(SIZES, found)
    total = bench.parts(SIZES, found, bench.positions(SIZES)[0])["total"]
    for share, fails in ((0.049, False), (0.051, True)):
        changed = {key: dict(value) for key, value in found.items()}
        read, _ = changed["inside"]["top"]
        changed["inside"]["top"] = (read, read - share * total * bench.READ_PERIODS * bench.PERIOD)
        if fails:
            with pytest.raises(bench.BenchError, match="settled"):
                bench.figures(SIZES, changed)
        else:
            bench.figures(SIZES, changed)


def test_negative_supply_current_fails():
    found = scaled(results(), "inside", "group1", -1.0)
    with pytest.raises(bench.BenchError, match="negative"):
        bench.figures(SIZES, found)


def wiring_text(route, drop=None, block=None):
    keys = ["clk", "up", "rst_n", "gclk_f", "gclk_c", "upq_f", "upq_c", "load_f", "load_c", "pat_min", "pat_max",
            "gate_min", "gate_max", "link_max", "fine_gate_max"]
    block_keys = ["clk", "up", "fine_gate_max", "end"]
    lines = []
    for table, value, names in (("net_ff", 20.0, keys), ("route_ff", route, keys),
                                ("block_route_ff", route if block is None else block, block_keys)):
        lines.append(f"[{table}]")
        lines += [f"{key} = {value}" for key in names if key != drop]
    return "\n".join(lines) + "\n"


def test_wiring_file(tmp_path):
    caps, provisional = bench.wiring(tmp_path / "absent.toml")
    assert provisional and caps == bench.PROVISIONAL_FF
    good = tmp_path / "good.toml"
    good.write_text(wiring_text(12.5))
    caps, provisional = bench.wiring(good)
    assert not provisional and set(caps) == set(bench.PROVISIONAL_FF) and set(caps.values()) == {12.5}
    mixed = tmp_path / "mixed.toml"
    mixed.write_text(wiring_text(12.5, block=40.0))
    caps, _ = bench.wiring(mixed)
    assert {key for key, value in caps.items() if value == 40.0} == {"clk", "up", "end", "gate"}
    for text in ("[route_ff\n", "[other]\nsection = 1\n", wiring_text(-1.0), wiring_text(12.5, drop="link_max"),
                 wiring_text(12.5, drop="gclk_f"), wiring_text(12.5, drop="end"), wiring_text(12.5, block=-1.0)):
        bad = tmp_path / "bad.toml"
        bad.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.wiring(bad)


def test_wiring_takes_each_net_from_the_committed_file():
    from dldo_sizer import ctrlwiring
    caps, provisional = bench.wiring()
    data = ctrlwiring.read()
    routes, block = data["route_ff"], data["block_route_ff"]
    assert not provisional
    assert caps["gclk_f"] == routes["gclk_f"] and caps["upq_f"] == routes["upq_f"]
    assert caps["pattern"] == routes["pat_max"] and caps["link"] == routes["link_max"]
    assert caps["clk"] == block["clk"] and caps["up"] == block["up"]
    assert caps["end"] == block["end"] and caps["gate"] == block["fine_gate_max"]
    # the block's routes hold the routes inside ctrl
    assert block["clk"] > routes["clk"] and block["up"] > routes["up"]
    assert block["fine_gate_max"] > routes["fine_gate_max"]


def test_deck_fills_every_field(tmp_path):
    netlist = tmp_path / "cells.spice"
    group = " ".join(["ABOVE", "BELOW", "BOTTOM", "CLK"] + [f"GATE_N[{bit}]" for bit in range(16)] + ["LOAD"]
                     + [f"PAT[{bit}]" for bit in range(16)] + ["RST_N", "TOP", "UPQ", "VDD", "VSS"])
    top = " ".join(["CLK", "C_BOTTOM", "C_TOP_N", "F_BOTTOM", "F_TOP_N", "GCLK_C", "GCLK_F", "LOAD_C", "LOAD_F",
                    "MODE"] + [f"PAT_C[{bit}]" for bit in range(46)] + [f"PAT_F[{bit}]" for bit in range(50)]
                   + [f"PRESET[{bit}]" for bit in range(6)] + ["RST_N", "UP", "UPQ_C", "UPQ_F", "VDD", "VSS"])
    array = " ".join([f"GF{bit}" for bit in range(50)] + ["GA0", "GA1"] + [f"GC{bit}" for bit in range(46)]
                     + ["VIN", "VOUT"])
    netlist.write_text(f".subckt ctrl_top {top}\n.ends\n.subckt ctrl_group {group}\n.ends\n"
                       f".subckt parray {array}\n.ends\n")
    runs = bench.decks(SIZES, "header.spice", str(netlist), bench.PROVISIONAL_FF)
    assert [run.name for run in runs] == list(bench.RUNS)
    for run in runs:
        assert "@" not in run.text
        assert run.text.count("\nxtop ") == (1 if run.name in bench.POSITIONS else 0)
    boundary = runs[1].text
    assert "\nxg1 " in boundary and "\nxg2 " in boundary and "\nxg0 " not in boundary


def test_deck_with_a_missing_pin_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctrl_top CLK UP VDD VSS\n.ends\n.subckt ctrl_group CLK VDD VSS\n.ends\n"
                       ".subckt parray VIN VOUT\n.ends\n")
    with pytest.raises(bench.BenchError, match="netlist has no pin"):
        bench.decks(SIZES, "header.spice", str(netlist), bench.PROVISIONAL_FF)


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt parray VIN VOUT\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subcircuit ctrl_top"):
        bench.decks(SIZES, "header.spice", str(netlist), bench.PROVISIONAL_FF)


def test_failed_simulation_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = bench.Run("inside", "* broken deck\nx1 a b no_such_cell\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="ngspice stopped on inside"):
        bench.run_deck(run, tmp_path)


def test_window_lengths():
    first, read = bench.windows()
    assert math.isclose(first[1] - first[0], bench.READ_PERIODS * bench.PERIOD)
    assert math.isclose(read[1] - read[0], bench.READ_PERIODS * bench.PERIOD)
    assert read[1] <= bench.STOP + 1e-15


def runs(folder):
    """The sign-off run's layout of command logs, from the figures that each corner printed."""
    for corner in bench.CORNERS:
        (folder / corner).mkdir(parents=True)
        shutil.copy(CASES / f"register_figures_{corner}.txt", folder / corner / "command.log")
    return folder


def test_summary_of_every_corner(tmp_path):
    table = bench.summary(runs(tmp_path / "runs")).splitlines()
    assert len(table) == 2 + len(bench.CORNERS)
    assert all(line.count("|") == table[0].count("|") for line in table)
    assert table[2].startswith("| tt | boundary |")


def test_summary_with_a_missing_corner_fails(tmp_path):
    runs(tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs" / "slow_cold")
    with pytest.raises(bench.BenchError, match="slow_cold"):
        bench.summary(tmp_path / "runs")


@pytest.mark.parametrize("old, new", [("boundary_ua = ", "boundary_ua = nan"), ("top_ua = ", "spare = ")])
def test_summary_with_a_bad_figure_fails(tmp_path, old, new):
    runs(tmp_path / "runs")
    log = tmp_path / "runs" / "fast_hot" / "command.log"
    lines = [new if line.startswith(old) else line for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError, match="fast_hot"):
        bench.summary(tmp_path / "runs")


# gate-line timing of the inside run (the tt line of a run of the register bench on ccde96a)

TIMING_LINE = "timing inside 2.5368E-07 3.53531E-07 5.74799E-10 2.83603E-10 2.50155E-07 3.50155E-07"


def test_timing_by_hand():
    found = bench.parse_timing(TIMING_LINE)
    # the rise follows the first clock edge and the fall the second
    assert found["gate_delay_rise"] == pytest.approx(253.68e-9 - 250.155e-9, abs=1e-13)
    assert found["gate_delay_fall"] == pytest.approx(353.531e-9 - 350.155e-9, abs=1e-13)
    assert found["gate_rise"] == pytest.approx(0.5748e-9, rel=1e-4)
    assert found["gate_fall"] == pytest.approx(0.2836e-9, rel=1e-4)


@pytest.mark.parametrize("text", ["", TIMING_LINE + "\n" + TIMING_LINE, TIMING_LINE.rsplit(" ", 1)[0],
                                  TIMING_LINE.replace("2.5368E-07", "failed"),
                                  TIMING_LINE.replace("2.5368E-07", "2.4E-07"),
                                  TIMING_LINE.replace("5.74799E-10", "2.6E-08")])
def test_bad_timing_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_timing(text)


def test_timing_just_inside_half_a_period():
    line = TIMING_LINE.replace("2.5368E-07", "2.9999E-07")
    assert bench.parse_timing(line)["gate_delay_rise"] == pytest.approx(49.835e-9, abs=1e-12)
    with pytest.raises(bench.BenchError):
        bench.parse_timing(TIMING_LINE.replace("2.5368E-07", "3.0017E-07"))


def test_timing_file_round_trip(tmp_path):
    for corner in bench.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "inside.log").write_text("ngspice noise\n" + TIMING_LINE + "\n")
    out = bench.write_timing(tmp_path, tmp_path / "timing.toml")
    found = bench.read_timing("slow_cold", out)
    assert found["gate_delay_fall"] == pytest.approx(3.376e-9, rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.read_timing("nokit_corner", out)
    (tmp_path / "fast_hot" / "inside.log").unlink()
    with pytest.raises(bench.BenchError):
        bench.write_timing(tmp_path, tmp_path / "other.toml")


@pytest.mark.parametrize("text", ["[tt]\ngate_delay_rise_ns = 3.5\n", "[tt\n",
                                  "[tt]\ngate_delay_rise_ns = 3.5\ngate_delay_fall_ns = -1\ngate_rise_ns = 0.5\n"
                                  "gate_fall_ns = 0.3\n",
                                  "[tt]\ngate_delay_rise_ns = 3.5\ngate_delay_fall_ns = 3.4\ngate_rise_ns = 0.5\n"
                                  "gate_fall_ns = 30\n"])
def test_bad_timing_file_fails(tmp_path, text):
    path = tmp_path / "timing.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_timing("tt", path)


def test_missing_timing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_timing("tt", tmp_path / "none.toml")


def test_committed_timing_holds_every_corner():
    for corner in bench.CORNERS:
        found = bench.read_timing(corner)
        assert found["gate_delay_fall"] < found["gate_delay_rise"] + 1e-9
