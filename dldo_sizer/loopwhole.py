import argparse
import dataclasses
import math
import resource
import sys
import time
from pathlib import Path

from . import decisions
from . import loopbench as loop
from . import registerbench as register
from .sizing import SizingError, load_design

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "loop_whole.sp"
CELLS = ("dldo_core", "ctrl_top", "ctrl_group")
BUFFER = "sky130_fd_sc_hd__buf_2"
FIGURES = ("mode", "ripple_mv", "ripple_settled_mv", "dc_error_mv", "dc_error_signed_mv")
TOLERANCE_MV = 1.0
MARGIN = 2
RUNS = ("mixed", "whole")
LOADS = {"light": loop.LIGHT, "heavy": loop.HEAVY}


class BenchError(RuntimeError):
    pass


def first_point(corner, iload, sizes, inputs=None, offset=0.0):
    """The loop bench's first segment at this load, with no added capacitance, cut to its first point."""
    segment = loop.segments(corner, iload, sizes, inputs, offset)[0]
    if segment.cuser != 0:
        raise BenchError(f"the first segment at {iload * 1e3:g} mA adds {segment.cuser:g} F, not none")
    return dataclasses.replace(segment, points=segment.points[:1])


def toggled_groups(lowest, highest, sizes, margin=0):
    """Fine groups that switch while F moves between lowest and highest: the group of every bit that toggles,
    with margin codes either side, and the neighbour whose BELOW or ABOVE is that bit."""
    fine = sizes["fine_bits"]
    if not 0 <= lowest <= highest <= fine:
        raise BenchError(f"the fine code runs from {lowest} to {highest}, outside 0 to {fine}")
    if lowest == highest:
        return []
    size = register.GROUP_BITS
    found = set()
    for bit in range(max(lowest - margin, 0), min(highest + margin, fine)):
        found.add(bit // size)
        if bit % size == size - 1 and bit + 1 < fine:
            found.add((bit + 1) // size)
        if bit % size == 0 and bit > 0:
            found.add((bit - 1) // size)
    return sorted(found)


def fine_range(table, vdd, preset, sizes):
    """Least and greatest fine code at the sampling instants from the last preset edge on."""
    clock = decisions.rising_edges(table["time"], decisions.column(table, "v(clk)"), vdd)
    instants = clock[clock > loop.edge(loop.MODE_EDGE) - loop.WINDOW_LEAD] + loop.PERIOD / 4
    instants = instants[instants < table["time"][-1]]
    if not len(instants):
        raise BenchError("the run holds no rising CLK edge after the preset")
    total = sizes["fine_bits"] + sizes["coarse_ratio"] * sizes["coarse_bits"]
    codes = decisions.code_at(table["time"], decisions.column(table, "v(code)"), instants, total)
    fine = codes - sizes["coarse_ratio"] * min(preset, sizes["coarse_bits"])
    return int(fine.min()), int(fine.max())


def check_coarse(lowest, highest, preset, sizes, run):
    """Fails when the fine code, counted from the preset's coarse code, leaves 0 to N_F, which only a coarse step
    can do because the code moves by one at every edge."""
    fine = sizes["fine_bits"]
    if lowest < 0 or highest > fine:
        raise BenchError(f"the {run} run took a coarse step from coarse code {min(preset, sizes['coarse_bits'])} "
                         f"(fine code {lowest} to {highest}, outside 0 to {fine}), but the bench holds no coarse "
                         f"group at transistor level")


def late_reversal(table, segment, vdd):
    """The code at the first reversal when that comes too late for the point's window, otherwise None."""
    reversal = loop.first_reversal(table, vdd, loop.edge(loop.REGULATE_EDGE) - loop.WINDOW_LEAD)
    if reversal is None or loop.settles_in_time(segment, reversal):
        return None
    return loop.reversal_code(table, reversal)


def register_circuit(sizes, active, preset, caps):
    """ctrl_top and the active fine groups as the register bench connects them, with every other group held at
    the levels of the preset's fine code, and the net of every fine and coarse gate line."""
    fine, coarse = sizes["fine_bits"], sizes["coarse_bits"]
    count = register.groups(fine)
    half = fine // 2
    code = min(preset, coarse)
    active = set(active)
    if not active or not active <= set(range(count)):
        raise BenchError(f"fine groups {sorted(active)} are not a choice of 0 to {count - 1}")
    needed = {register.group_of(bit) for bit in (half - 1, half) if 0 <= bit < fine}
    if not needed <= active:
        raise BenchError(f"the preset's fine code {half} is written by fine group {sorted(needed)}, "
                         f"which is not at transistor level")

    def value(bit):
        return int(bit < half)

    level = register.level
    circuit, loads = [], []

    def load(net, farads):
        if farads > 0:
            loads.append(f"cw_{net} {net} vss {farads * 1e-15:g}")

    # ctrl_top
    connect = {"CLK": "clk_reg", "UP": "up", "RST_N": "rst_n", "MODE": "mode", "VDD": "vdd_top", "VSS": "vss",
               "GCLK_F": "gclk_f", "GCLK_C": "gclk_c", "UPQ_F": "upq_f", "UPQ_C": "upq_c", "LOAD_F": "load_f",
               "LOAD_C": "load_c"}
    for net in ("gclk_f", "upq_f", "load_f", "gclk_c", "upq_c", "load_c"):
        load(net, caps[net])
    load("clk_reg", caps["clk"])
    load("up", caps["up"])
    for bit in range(loop.preset_bits(sizes)):
        connect[f"PRESET[{bit}]"] = level(preset >> bit & 1)
    for bit in range(fine):
        connect[f"PAT_F[{bit}]"] = f"pat_f{bit}"
        load(f"pat_f{bit}", caps["pattern"])
    for bit in range(coarse):
        connect[f"PAT_C[{bit}]"] = f"pat_c{bit}"
        load(f"pat_c{bit}", caps["pattern"])
    connect["F_BOTTOM"] = "bottom0" if 0 in active else level(value(0))
    top_group = register.group_of(fine - 1)
    connect["F_TOP_N"] = f"gf{fine - 1}" if top_group in active else level(1 - value(fine - 1))
    if top_group in active:
        load(f"gf{fine - 1}", caps["end"])
    connect["C_BOTTOM"] = level(code > 0)
    connect["C_TOP_N"] = level(code < coarse)
    circuit.append(("xtop", "ctrl_top", connect))

    # active fine groups
    supplies = ["vtop vdd_top 0 {vdd}"]
    for index in sorted(active):
        low = register.GROUP_BITS * index
        connect = {"CLK": "gclk_f", "RST_N": "rst_n", "UPQ": "upq_f", "LOAD": "load_f", "VDD": f"vdd_g{index}",
                   "VSS": "vss", "BOTTOM": f"bottom{index}", "TOP": f"top{index}"}
        for bit in range(register.GROUP_BITS):
            global_bit = low + bit
            used = global_bit < fine
            connect[f"PAT[{bit}]"] = level(used and value(global_bit))
            connect[f"GATE_N[{bit}]"] = f"gf{global_bit}" if used else f"spare{global_bit}"
            if used and global_bit != fine - 1:
                load(f"gf{global_bit}", caps["gate"])
        if index == 0:
            connect["BELOW"] = "vstim"
        elif index - 1 in active:
            connect["BELOW"] = f"top{index - 1}"
        else:
            connect["BELOW"] = level(value(low - 1))
        if index == count - 1:
            connect["ABOVE"] = "vss"
        elif index + 1 in active:
            connect["ABOVE"] = f"bottom{index + 1}"
            load(f"bottom{index + 1}", caps["link"])
            load(f"top{index}", caps["link"])
        else:
            connect["ABOVE"] = level(value(low + register.GROUP_BITS))
        circuit.append((f"xg{index}", "ctrl_group", connect))
        supplies.append(f"vg{index} vdd_g{index} 0 {{vdd}}")

    fine_nets = [f"gf{bit}" if register.group_of(bit) in active else level(1 - value(bit)) for bit in range(fine)]
    coarse_nets = [level(0 if bit < code else 1) for bit in range(coarse)]
    return circuit, loads, supplies, fine_nets, coarse_nets


def code_expression(sizes, fine_nets, coarse_nets):
    fine = " + ".join(f"v({net})" for net in fine_nets)
    coarse = " + ".join(f"v({net})" for net in coarse_nets)
    return (f"({sizes['fine_bits']} + {sizes['coarse_ratio']}*{sizes['coarse_bits']}) - "
            f"(({fine}) + {sizes['coarse_ratio']}*({coarse}))/{{vdd}}")


def whole_deck(sizes, header, netlist, segment, trim_code, vdd, active, caps, data):
    pins = {cell: register.ports(netlist, cell) for cell in CELLS + (BUFFER,)}
    circuit, loads, supplies, fine_nets, coarse_nets = register_circuit(sizes, active, segment.preset, caps)
    connect = loop.connections(sizes, pins["dldo_core"])
    for bit, net in enumerate(fine_nets):
        connect[f"GF{bit}"] = net
    for bit, net in enumerate(coarse_nets):
        connect[f"GC{bit}"] = net
    lines = [register.instance(name, cell, pins[cell], cell_connect) for name, cell, cell_connect in circuit]
    reset = loop.digital_wave([(loop.RESET_START, 1), (loop.RESET_LOW, 0), (loop.RESET_END, 1)], 0, vdd)
    mode = loop.digital_wave([(loop.RESET_START, 1), (loop.RESET_LOW, 0),
                              (loop.edge(loop.MODE_EDGE) + loop.MODE_OFFSET, 1)], 0, vdd)
    return loop.fill(TEMPLATE, {
        "header": header, "netlist": netlist, "core": loop.core_line(pins["dldo_core"], connect),
        "supplies": "\n".join(supplies), "trim": loop.trim_lines(sizes, trim_code, vdd),
        "load": loop.load_wave(segment), "cuser": f"{segment.cuser:g}",
        "clock_delay": loop.seconds(loop.FIRST_EDGE - loop.EDGE / 2), "edge": loop.seconds(loop.EDGE),
        "clock_high": loop.seconds(loop.PERIOD / 2 - loop.EDGE), "period": loop.seconds(loop.PERIOD),
        "reset": reset, "mode": mode, "levels": "\n".join(loads), "circuit": "\n".join(lines),
        "code": code_expression(sizes, fine_nets, coarse_nets), "step": loop.seconds(loop.STEP),
        "stop": loop.seconds(loop.edge(segment.stop_edge)), "max_step": loop.seconds(loop.MAX_STEP), "data": data})


def timed(function, *args):
    """The function's result, and the wall and child CPU seconds that it took."""
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*args)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return result, time.monotonic() - start, cpu


def measured(folder, name, segment, vdd, sizes):
    """The run's one point with its figures, and the table of its transient."""
    table = decisions.read_wrdata(folder / f"{name}.txt")
    point = dataclasses.replace(segment.points[0], figures={}, error="")
    total = sizes["fine_bits"] + sizes["coarse_ratio"] * sizes["coarse_bits"]
    reversal = loop.first_reversal(table, vdd, loop.edge(loop.REGULATE_EDGE) - loop.WINDOW_LEAD)
    try:
        point.figures = loop.measure_point(table, point, vdd, total, reversal, True)
    except decisions.TransientError as error:
        raise BenchError(f"{name} run: {error}") from None
    except decisions.DecisionError as error:
        point.error = str(error)
        point.figures = dict(error.figures)

        # A window of mixed run lengths still has a settled ripple, and both runs are compared on it.
        start = loop.edge(point.start_edge) - loop.WINDOW_LEAD
        stop = loop.edge(point.start_edge + loop.READ) - loop.WINDOW_LEAD
        point.figures["ripple_settled_mv"] = loop.settled_ripple_mv(table, start, stop, vdd)
    point.figures["mode"] = loop.worst([point])["mode"]
    return point, table


def check_figures(figures, run):
    for name in FIGURES:
        if name not in figures:
            raise BenchError(f"the {run} run gave no {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"the {run} run's {name} is {value!r}, not a finite number")


def compare(mixed, whole, tolerance=TOLERANCE_MV):
    """Figure lines of both runs, their differences (transistor level less mixed-signal) and agree, which is 1
    only when the modes are equal and the ripple and the signed DC error differ by at most tolerance."""
    lines = []
    for run, figures in zip(RUNS, (mixed, whole)):
        check_figures(figures, run)
        lines += [f"{run}_{name} = {figures[name]:.6g}" for name in FIGURES]
    differences = {name: whole[name] - mixed[name] for name in FIGURES}
    lines += [f"mode_equal = {int(mixed['mode'] == whole['mode'])}",
              f"ripple_difference_mv = {differences['ripple_mv']:.6g}",
              f"ripple_settled_difference_mv = {differences['ripple_settled_mv']:.6g}",
              f"dc_error_difference_mv = {differences['dc_error_signed_mv']:.6g}"]
    agree = (mixed["mode"] == whole["mode"] and abs(differences["ripple_mv"]) <= tolerance
             and abs(differences["dc_error_signed_mv"]) <= tolerance)
    lines.append(f"agree = {int(agree)}")
    return lines


def describe(segment, corner):
    point = segment.points[0]
    return (f"point {point.iload * 1e3:.5f} mA at {corner}, preset {segment.preset}, window from edge "
            f"{point.start_edge}, stop at edge {segment.stop_edge}")


def run(folder, header, netlist, corner, vdd, iload=loop.LIGHT, sizes=None, timing=None, caps=None, inputs=None,
        root=ROOT):
    sizes = sizes or load_design(keys=loop.KEYS)
    timing = timing or register.read_timing(corner)
    caps = caps or register.wiring()[0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    for cell in CELLS + (BUFFER,):
        register.ports(netlist, cell)
    report, cost = [], []

    # trim, then the point with the preset that follows the trimmed threshold, as in the loop bench
    image, ins, outs = loop.compile_register(folder, sizes, timing, root)
    log, wall, cpu = timed(loop.run_ngspice, loop.trim_deck(sizes, header, netlist), folder, "trim", True)
    trim_code, threshold = loop.parse_trim(log, sizes)
    segment = first_point(corner, iload, sizes, inputs, threshold)
    report += [describe(segment, corner), f"trim code {trim_code}, threshold {threshold * 1e3:+.2f} mV at 27 C"]
    cost.append(f"trim_cpu_s = {cpu:.0f}")

    # mixed-signal run
    deck = loop.loop_deck(sizes, header, netlist, segment, image, ins, outs, trim_code, timing, vdd, "mixed.txt")
    _, wall, cpu = timed(loop.run_ngspice, deck, folder, "mixed")

    # A first reversal too late for the window is run once more from the code reached, as the loop bench does.
    reached = late_reversal(decisions.read_wrdata(folder / "mixed.txt"), segment, vdd)
    if reached is not None:
        segment = loop.moved(segment, reached)
        report.append(f"mixed run: first reversal at code {reached}, too late for the window; run again from "
                      f"preset {segment.preset}: " + describe(segment, corner))
        deck = loop.loop_deck(sizes, header, netlist, segment, image, ins, outs, trim_code, timing, vdd, "mixed.txt")
        _, again, more = timed(loop.run_ngspice, deck, folder, "mixed")
        wall, cpu = wall + again, cpu + more
    cost += [f"mixed_wall_s = {wall:.0f}", f"mixed_cpu_s = {cpu:.0f}"]
    mixed, table = measured(folder, "mixed", segment, vdd, sizes)
    check_figures(mixed.figures, "mixed")
    lowest, highest = fine_range(table, vdd, segment.preset, sizes)
    check_coarse(lowest, highest, segment.preset, sizes, "mixed")
    active = toggled_groups(lowest, highest, sizes, MARGIN)
    report.append(f"mixed run: fine code {lowest} to {highest}, fine groups at transistor level "
                  f"{', '.join(map(str, active))}" + (f"; {mixed.error}" if mixed.error else ""))

    # transistor-level run
    deck = whole_deck(sizes, header, netlist, segment, trim_code, vdd, active, caps, "whole.txt")
    _, wall, cpu = timed(loop.run_ngspice, deck, folder, "whole")
    cost += [f"whole_wall_s = {wall:.0f}", f"whole_cpu_s = {cpu:.0f}"]
    whole, table = measured(folder, "whole", segment, vdd, sizes)
    low, high = fine_range(table, vdd, segment.preset, sizes)
    check_coarse(low, high, segment.preset, sizes, "transistor-level")
    report.append(f"transistor-level run: fine code {low} to {high}" + (f"; {whole.error}" if whole.error else ""))
    outside = sorted(set(toggled_groups(low, high, sizes)) - set(active))
    if outside:
        raise BenchError(f"the transistor-level run moved fine group {', '.join(map(str, outside))}, which it held "
                         f"at constant levels")

    lines = [f"trim_code = {trim_code}", f"groups = {len(active)}"] + compare(mixed.figures, whole.figures)
    return lines + cost, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.loopwhole",
                                     description="the loop bench's first point at one load with the register "
                                                 "groups that hold the code at transistor level, run by signoff")
    parser.add_argument("--load", choices=sorted(LOADS), default="light",
                        help="the 0.1 mA (light) or the 2 mA (heavy) segment (default %(default)s)")
    args = parser.parse_args(argv)
    found = register.signoff_environment("loopwhole")
    if found is None:
        return 2
    folder, header, netlist = found
    point = loop.signoff_point("loopwhole", load=False)
    if point is None:
        return 2
    corner, vdd, _ = point
    try:
        lines, report = run(folder, header, netlist, corner, vdd, LOADS[args.load])
    except (BenchError, loop.BenchError, register.BenchError, decisions.DecisionError, SizingError,
            OSError) as error:
        print(f"error: loopwhole: {error}", file=sys.stderr)
        return 1
    print("\n".join(report + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
