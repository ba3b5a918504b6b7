import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ctrlwiring
from .sizing import SizingError, load_design
from .study import FS

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "register.sp"
WIRING = ROOT / "design" / "ctrl_wiring.toml"
KEYS = {"fine_bits": int, "coarse_bits": int, "coarse_ratio": int}
GROUP_BITS = 16
POSITIONS = ("inside", "boundary", "step")
IDLE_RUNS = ("idle_fine", "idle_coarse")
RUNS = POSITIONS + IDLE_RUNS
PARTS = ("top", "groups", "pins", "idle_fine", "idle_pins", "idle_coarse")
CORNERS = ("tt", "slow_cold", "fast_hot")
TIMED = "inside"
TIMING_FILE = "design/register_timing.toml"
TIMING_NAMES = ("gate_delay_rise", "gate_delay_fall", "gate_rise", "gate_fall")

# timing of every run: the preset edge, then mode-1 decisions; the figure is the mean of periods 3 and 4
PERIOD = 1 / FS
EDGE = 0.2e-9
FIRST_EDGE = PERIOD / 2
RESET_END = 10e-9
MODE_DELAY = 15e-9
DECISION_DELAY = 5e-9
SHIFT_DELAY = 2e-9
UPQ_DELAY = 1e-9
WINDOW_OFFSET = 30e-9
SETTLE_EDGE = 1
READ_EDGE = 2
READ_PERIODS = 2
STOP = FIRST_EDGE + (READ_EDGE + READ_PERIODS) * PERIOD + WINDOW_OFFSET
STEP = 0.1e-9
MAX_STEP = 10e-9
VOUT = 0.8
TOLERANCE = 0.05

# Placeholder for the wiring of the assembled ctrl until its extraction exists: about 0.2 fF/um over one
# group pitch (46 um) for a link between neighbours and over the four fine groups for a section-wide net.
SPINE_NETS = ("gclk_f", "upq_f", "load_f", "gclk_c", "upq_c", "load_c", "clk", "up")
PROVISIONAL_FF = {net: 50.0 for net in SPINE_NETS} | {"link": 10.0, "end": 50.0, "pattern": 10.0, "gate": 0.0}

RESULT = re.compile(r"^measure (\S+) (\S+) (\S+) (\S+)\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(RuntimeError):
    pass


@dataclass
class Position:
    name: str
    bit: int
    active: list
    code: int

    def value(self, index):
        """Start value of fine bit index; the toggling bit starts clear."""
        return 1 if index < self.code else 0


@dataclass
class Run:
    name: str
    text: str
    parts: list = field(default_factory=list)


def groups(bits):
    return -(-bits // GROUP_BITS)


def group_of(bit):
    return bit // GROUP_BITS


def positions(sizes):
    """The three code positions of the fine section, each with the bit that toggles and the groups at
    transistor level: the group of that bit, and its neighbour when the bit is a group's end."""
    fine = sizes["fine_bits"]
    middle = fine // 2
    if middle % GROUP_BITS == 0 and middle + 1 < fine:
        middle += 1
    if middle % GROUP_BITS == GROUP_BITS - 1 and middle > 0:
        middle -= 1
    boundaries = [GROUP_BITS * k for k in range(1, groups(fine))]
    if not boundaries:
        raise BenchError(f"a fine section of {fine} bits has no group boundary")
    boundary = min(boundaries, key=lambda edge: (abs(edge - fine / 2), edge)) - 1
    chosen = {"inside": middle, "boundary": boundary, "step": fine - 1}
    result = []
    for name in POSITIONS:
        bit = chosen[name]
        active = {group_of(bit)}
        if bit % GROUP_BITS == GROUP_BITS - 1 and bit + 1 < fine:
            active.add(group_of(bit + 1))
        if bit % GROUP_BITS == 0 and bit > 0:
            active.add(group_of(bit - 1))
        result.append(Position(name, bit, sorted(active), bit))
    return result


def coarse_code(sizes):
    return sizes["coarse_bits"] // 2


def idle_counts(sizes, position):
    """Fine and coarse groups that are not at transistor level at a position."""
    return groups(sizes["fine_bits"]) - len(position.active), groups(sizes["coarse_bits"])


def ports(netlist, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
    lines = Path(netlist).read_text().splitlines()
    for number, line in enumerate(lines):
        match = pattern.match(line.strip())
        if match:
            words = match.group(1).split()
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word for word in words if "=" not in word]
    raise BenchError(f"{netlist} has no subcircuit {cell}")


def instance(name, cell, pins, connections):
    missing = [pin for pin in pins if pin not in connections]
    if missing:
        raise BenchError(f"{cell}: no connection for {', '.join(missing[:4])}")
    unknown = sorted(set(connections) - set(pins))
    if unknown:
        raise BenchError(f"{cell}: the netlist has no pin {', '.join(unknown[:4])}")
    words = [name] + [connections[pin] for pin in pins] + [cell]
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def wiring(path=WIRING):
    """Capacitance in fF of each spine net of the assembled ctrl, and whether it is the provisional figure.

    The routes alone are taken, because the extracted macros in the bench hold their own part of each net. A
    pattern line takes the greatest pattern route and a link between groups the greatest link route. CLK and
    UP take their routes in the assembled block from the core's buffers, the top fine bit's line its own route
    in the block, and every other fine gate line of a simulated group the greatest fine gate route in the block,
    from ctrl through the channel and the core to its unit.
    """
    path = Path(path)
    if not path.is_file():
        return dict(PROVISIONAL_FF), True
    try:
        data = ctrlwiring.read(path)
    except ctrlwiring.WiringError as error:
        raise BenchError(str(error)) from None
    sources = ({net: ("route_ff", net) for net in SPINE_NETS if net not in ("clk", "up")}
               | {"clk": ("block_route_ff", "clk"), "up": ("block_route_ff", "up"),
                  "pattern": ("route_ff", "pat_max"), "link": ("route_ff", "link_max"),
                  "end": ("block_route_ff", "end"), "gate": ("block_route_ff", "fine_gate_max")})
    result = {}
    for key, (table, name) in sources.items():
        value = data[table].get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise BenchError(f"{path}: {table}.{name} must be a number of fF, at least 0")
        result[key] = float(value)
    return result, False


def seconds(value):
    return f"{value * 1e9:.4g}n"


def pwl(points):
    return " ".join(f"{seconds(time)} {level}" for time, level in points)


def step_wave(changes, start):
    """PWL of a logic level that starts at start and takes each (time, level) of changes with a finite edge."""
    high = "{vdd}"
    points, level = [(0, high if start else 0)], start
    for time, new in changes:
        if new == level:
            continue
        points.append((time, high if level else 0))
        points.append((time + EDGE, high if new else 0))
        level = new
    return pwl(points)


def edge(index):
    return FIRST_EDGE + index * PERIOD


def clock_wave():
    return (f"pulse(0 {{vdd}} {seconds(FIRST_EDGE - EDGE / 2)} {seconds(EDGE)} {seconds(EDGE)} "
            f"{seconds(PERIOD / 2 - EDGE)} {seconds(PERIOD)})")


def decisions():
    """Mode-1 decisions, up first: one per period from the preset edge on, each held from just after its
    rising edge, as the comparator's latch holds it."""
    changes = []
    index = 0
    while edge(index) < STOP:
        changes.append((edge(index) + DECISION_DELAY, 1 - index % 2))
        index += 1
    return changes


def windows():
    """The settling cycle and the read cycle, each two periods long and opening in a quiet part of a period."""
    first = (edge(SETTLE_EDGE) + WINDOW_OFFSET, edge(SETTLE_EDGE + READ_PERIODS) + WINDOW_OFFSET)
    read = (edge(READ_EDGE) + WINDOW_OFFSET, edge(READ_EDGE + READ_PERIODS) + WINDOW_OFFSET)
    return first, read


def measure_lines(run, supplies):
    first, read = windows()
    lines = []
    for part, source in supplies:
        for label, (start, stop) in (("first", first), ("read", read)):
            lines.append(f"meas tran {part}_{label} integ i({source}) from={seconds(start)} to={seconds(stop)}")
        lines.append(f'echo "measure {run} {part} $&{part}_read $&{part}_first"')
    return lines


def timing_lines(run, gate):
    """Both edges of the toggling gate line in the read cycle and the rising CLK edges before them, for the
    loop bench's gate-line timing. CLK is the buffered clock at ctrl's CLK pin."""
    start = seconds(edge(READ_EDGE) - 5e-9)
    lines = ["let half = 0.5*v(vstim)[0]", "let low = 0.1*v(vstim)[0]", "let high = 0.9*v(vstim)[0]"]
    for sense in ("rise", "fall"):
        lines.append(f"meas tran {sense}_at when v({gate})=$&half {sense}=1 td={start}")
    lines.append(f"meas tran rise_time trig v({gate}) val=$&low rise=1 td={start} "
                 f"targ v({gate}) val=$&high rise=1 td={start}")
    lines.append(f"meas tran fall_time trig v({gate}) val=$&high fall=1 td={start} "
                 f"targ v({gate}) val=$&low fall=1 td={start}")
    for count in (1, 2):
        lines.append(f"meas tran clock_{count} when v(clk)=$&half rise={count} td={start}")
    lines.append(f'echo "timing {run} $&rise_at $&fall_at $&rise_time $&fall_time $&clock_1 $&clock_2"')
    return lines


def parse_timing(text, run=None):
    """Delay from the rising CLK edge to each edge of the gate line, and the 10 to 90 % edge times, in s."""
    run = run or TIMED
    found = [line.split()[2:] for line in text.splitlines() if line.startswith(f"timing {run} ")]
    if len(found) != 1:
        raise BenchError(f"{len(found)} timing lines of the {run} run, not 1")
    words = found[0]
    if len(words) != 6:
        raise BenchError(f"garbled timing line of the {run} run: {' '.join(words)}")
    rise_at, fall_at, rise_time, fall_time, *clocks = (number(word, f"{run} timing") for word in words)
    delays = {}
    for sense, at in (("rise", rise_at), ("fall", fall_at)):
        before = [clock for clock in clocks if clock < at]
        if not before or at - max(before) > PERIOD / 2:
            raise BenchError(f"the gate line's {sense} at {at * 1e9:.3f} ns follows no rising CLK edge by less "
                             f"than half a period")
        delays[sense] = at - max(before)
    if not (0 < rise_time < PERIOD / 4 and 0 < fall_time < PERIOD / 4):
        raise BenchError(f"gate edge times {rise_time * 1e9:.3f} and {fall_time * 1e9:.3f} ns are not inside "
                         f"0 to a quarter period")
    return {"gate_delay_rise": delays["rise"], "gate_delay_fall": delays["fall"], "gate_rise": rise_time,
            "gate_fall": fall_time}


def timing_figures(timing):
    return [f"{name}_ns = {value * 1e9:.4f}" for name, value in timing.items()]


def common_fields(header, netlist):
    return {"header": header, "netlist": netlist, "vout": f"{VOUT:g}", "clock": "0", "step": seconds(STEP),
            "stop": seconds(STOP), "max_step": seconds(MAX_STEP),
            "mode": step_wave([(edge(0) + MODE_DELAY, 1)], 0),
            "reset": step_wave([(RESET_END, 1)], 0)}


def fill(fields, template=TEMPLATE):
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise BenchError(f"{template}: fields left unfilled: {', '.join(sorted(set(left)))}")
    return text


def level(value):
    return "vstim" if value else "vss"


def position_run(sizes, position, header, netlist, top_pins, group_pins, array_pins, caps):
    fine, coarse = sizes["fine_bits"], sizes["coarse_bits"]
    code = coarse_code(sizes)
    preset_bits = coarse.bit_length()
    active = set(position.active)
    circuit, loads = [], []

    def load(net, farads):
        if farads > 0:
            loads.append(f"cw_{net} {net} vss {farads * 1e-15:g}")

    # ctrl_top
    connect = {"CLK": "clk", "UP": "up", "RST_N": "rst_n", "MODE": "mode", "VDD": "vdd_top", "VSS": "vss",
               "GCLK_F": "gclk_f", "GCLK_C": "gclk_c", "UPQ_F": "upq_f", "UPQ_C": "upq_c", "LOAD_F": "load_f",
               "LOAD_C": "load_c"}
    for net in ("gclk_f", "upq_f", "load_f", "gclk_c", "upq_c", "load_c"):
        load(net, caps[net])
    for bit in range(preset_bits):
        connect[f"PRESET[{bit}]"] = level(code >> bit & 1)
    for bit in range(fine):
        connect[f"PAT_F[{bit}]"] = f"pat_f{bit}"
        load(f"pat_f{bit}", caps["pattern"])
    for bit in range(coarse):
        connect[f"PAT_C[{bit}]"] = f"pat_c{bit}"
        load(f"pat_c{bit}", caps["pattern"])
    connect["F_BOTTOM"] = "bottom0" if 0 in active else level(position.value(0))
    top_group = group_of(fine - 1)
    connect["F_TOP_N"] = f"gf{fine - 1}" if top_group in active else level(1 - position.value(fine - 1))
    if top_group in active:
        load(f"gf{fine - 1}", caps["end"])
    connect["C_BOTTOM"] = level(code > 0)
    connect["C_TOP_N"] = level(code < coarse)
    circuit.append(instance("xtop", "ctrl_top", top_pins, connect))

    # active fine groups
    supplies = [("top", "vtop")]
    for index in sorted(active):
        low = GROUP_BITS * index
        connect = {"CLK": "gclk_f", "RST_N": "rst_n", "UPQ": "upq_f", "LOAD": "load_f", "VDD": f"vdd_g{index}",
                   "VSS": "vss", "BOTTOM": f"bottom{index}", "TOP": f"top{index}"}
        for bit in range(GROUP_BITS):
            global_bit = low + bit
            used = global_bit < fine
            connect[f"PAT[{bit}]"] = level(used and position.value(global_bit))
            connect[f"GATE_N[{bit}]"] = f"gf{global_bit}" if used else f"spare{global_bit}"
            if used and global_bit != fine - 1:
                load(f"gf{global_bit}", caps["gate"])
        if index == 0:
            connect["BELOW"] = "vstim"
        elif index - 1 in active:
            connect["BELOW"] = f"top{index - 1}"
        else:
            connect["BELOW"] = level(position.value(low - 1))
        if index == groups(fine) - 1:
            connect["ABOVE"] = "vss"
        elif index + 1 in active:
            connect["ABOVE"] = f"bottom{index + 1}"
            load(f"bottom{index + 1}", caps["link"])
            load(f"top{index}", caps["link"])
        else:
            connect["ABOVE"] = level(position.value(low + GROUP_BITS))
        circuit.append(instance(f"xg{index}", "ctrl_group", group_pins, connect))
        supplies.append((f"group{index}", f"vg{index}"))

    # power array as the gate load
    connect = {"VIN": "vin", "VOUT": "vout", "GA0": "vstim", "GA1": "vstim"}
    for bit in range(fine):
        connect[f"GF{bit}"] = f"gf{bit}" if group_of(bit) in active else level(1 - position.value(bit))
    for bit in range(coarse):
        connect[f"GC{bit}"] = level(0 if bit < code else 1)
    extra = sorted(pin for pin in array_pins if pin not in connect and re.fullmatch(r"GA\d+", pin))
    for pin in extra:
        connect[pin] = "vstim"
    circuit.append(instance("xarray", "parray", array_pins, connect))

    # clock and decision buffers, each with an unloaded copy whose current is the buffer's own
    stimulus = [
        "xclock clk_in vss vss vdd_clock vdd_clock clk sky130_fd_sc_hd__clkbuf_4",
        "xclock_free clk_in vss vss vdd_clock_free vdd_clock_free clk_free sky130_fd_sc_hd__clkbuf_4",
        "xup up_in vss vss vdd_up vdd_up up sky130_fd_sc_hd__buf_2",
        "xup_free up_in vss vss vdd_up_free vdd_up_free up_free sky130_fd_sc_hd__buf_2",
    ]
    load("clk", caps["clk"])
    load("up", caps["up"])
    supplies += [("clock", "vclock"), ("clock_free", "vclock_free"), ("up", "vup_buffer"),
                 ("up_free", "vup_free")]
    sources = ["vtop vdd_top 0 {vdd}"] + [f"vg{index} vdd_g{index} 0 {{vdd}}" for index in sorted(active)]
    sources += ["vclock vdd_clock 0 {vdd}", "vclock_free vdd_clock_free 0 {vdd}", "vup_buffer vdd_up 0 {vdd}",
                "vup_free vdd_up_free 0 {vdd}"]

    measures = measure_lines(position.name, supplies)
    saves = [f"i({source})" for _, source in supplies]
    if position.name == TIMED:
        measures += timing_lines(position.name, f"gf{position.bit}")
        saves += ["v(clk)", f"v(gf{position.bit})", "v(vstim)"]

    fields = common_fields(header, netlist)
    fields.update({"supplies": "\n".join(sources), "stimulus": "\n".join(stimulus),
                   "levels": "\n".join(loads), "circuit": "\n".join(circuit),
                   "clock": clock_wave(), "decisions": step_wave(decisions(), 0),
                   "measures": "\n".join(measures), "saves": " ".join(saves)})
    return Run(position.name, fill(fields), [part for part, _ in supplies])


def idle_run(sizes, section, header, netlist, group_pins):
    """One empty idle group. A fine group's gate gets the shifted clock every period and its UPQ toggles; a
    coarse group's gate is clocked only at the preset. The charge into CLK and UPQ is read at the pins,
    because the top block's drivers supply it in the register."""
    fine = section == "fine"
    connect = {"CLK": "clk_pin", "RST_N": "rst_n", "UPQ": "upq_pin", "LOAD": "load", "VDD": "vdd_group",
               "VSS": "vss", "BOTTOM": "bottom", "TOP": "top", "BELOW": "vss", "ABOVE": "vss"}
    for bit in range(GROUP_BITS):
        connect[f"PAT[{bit}]"] = "vss"
        connect[f"GATE_N[{bit}]"] = f"gate{bit}"
    circuit = [instance("xgroup", "ctrl_group", group_pins, connect), "vq_clk gclk clk_pin 0", "vq_upq upq upq_pin 0"]

    # shifted clock, decision and load through kit buffers
    clock_changes = []
    index = 0
    while edge(index) < STOP:
        if fine or index == 0:
            clock_changes.append((edge(index) + SHIFT_DELAY, 1))
            clock_changes.append((edge(index) + PERIOD / 2 + SHIFT_DELAY, 0))
        index += 1
    upq_changes = []
    if fine:
        upq_changes = [(time + PERIOD / 2 - DECISION_DELAY + UPQ_DELAY, value) for time, value in decisions()]
    stimulus = [
        f"vgclk gclk_in 0 pwl({step_wave(clock_changes, 0)})",
        f"vupq upq_in 0 pwl({step_wave(upq_changes, 0)})",
        f"vload load_in 0 pwl({step_wave([(edge(0) + MODE_DELAY, 0)], 1)})",
        "xgclk gclk_in vss vss vstim vstim gclk sky130_fd_sc_hd__clkbuf_4",
        "xupq upq_in vss vss vstim vstim upq sky130_fd_sc_hd__buf_2",
        "xload load_in vss vss vstim vstim load sky130_fd_sc_hd__buf_2",
    ]
    name = f"idle_{section}"
    measures = measure_lines(name, [("group", "vgroup")])
    saves = ["i(vgroup)"]
    if fine:
        rise = edge(READ_EDGE + 1) + SHIFT_DELAY
        upq_rise = next(time + PERIOD / 2 - DECISION_DELAY + UPQ_DELAY for time, value in decisions()
                        if value and time > edge(READ_EDGE) - 1e-12)
        measures += [f"meas tran clk_charge integ i(vq_clk) from={seconds(rise - 1e-9)} "
                     f"to={seconds(rise + PERIOD / 2 - 5e-9)}",
                     f"meas tran upq_charge integ i(vq_upq) from={seconds(upq_rise - 1e-9)} "
                     f"to={seconds(upq_rise + PERIOD / 2)}",
                     f'echo "measure {name} pins $&clk_charge $&upq_charge"']
        saves += ["i(vq_clk)", "i(vq_upq)"]

    fields = common_fields(header, netlist)
    fields.update({"supplies": "vgroup vdd_group 0 {vdd}", "stimulus": "\n".join(stimulus), "levels": "",
                   "circuit": "\n".join(circuit), "clock": "0", "decisions": "0 0",
                   "measures": "\n".join(measures), "saves": " ".join(saves)})
    return Run(name, fill(fields), ["group"] + (["pins"] if fine else []))


def decks(sizes, header, netlist, caps):
    top_pins = ports(netlist, "ctrl_top")
    group_pins = ports(netlist, "ctrl_group")
    array_pins = ports(netlist, "parray")
    runs = [position_run(sizes, position, header, netlist, top_pins, group_pins, array_pins, caps)
            for position in positions(sizes)]
    runs += [idle_run(sizes, section, header, netlist, group_pins) for section in ("fine", "coarse")]
    return runs


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {word} is not finite")
    return value


def parse(text, runs=RUNS):
    """Every 'measure RUN PART READ FIRST' line of the runs' output, by run and part."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("measure "):
            continue
        match = RESULT.match(line)
        if not match:
            raise BenchError(f"garbled result line {line!r}")
        run, part, read, first = match.groups()
        if run not in runs:
            raise BenchError(f"result of an unknown run {run!r}")
        what = f"{run} {part}"
        if part in found.get(run, {}):
            raise BenchError(f"{what} is given twice")
        found.setdefault(run, {})[part] = (number(read, what), number(first, what))
    missing = [run for run in runs if run not in found]
    if missing:
        raise BenchError(f"no result of {', '.join(missing)}")
    return found


def need(results, run, part):
    try:
        return results[run][part]
    except KeyError:
        raise BenchError(f"{run} gave no {part}") from None


def drawn(results, run, part, window):
    """Mean current in A that a supply delivers over a window, from the charge that its source passed."""
    return -need(results, run, part)[window] / (READ_PERIODS * PERIOD)


def idle_currents(results, window=0):
    """Mean VDD current in A of an idle fine and an idle coarse group, and the charge that a fine one's pins
    draw each period from the top block's drivers, as a current in A."""
    fine = drawn(results, "idle_fine", "group", window)
    coarse = drawn(results, "idle_coarse", "group", window)
    clock, upq = need(results, "idle_fine", "pins")
    return fine, coarse, (clock + upq / 2) / PERIOD


def parts(sizes, results, position, window=0):
    """Current of one position by part in A; window 0 is the read cycle, 1 the settling cycle."""
    run = position.name
    values = {"top": drawn(results, run, "top", window)}
    values["groups"] = sum(drawn(results, run, f"group{index}", window) for index in position.active)
    values["pins"] = (drawn(results, run, "clock", window) - drawn(results, run, "clock_free", window)
                      + drawn(results, run, "up", window) - drawn(results, run, "up_free", window))
    fine, coarse, pins = idle_currents(results, window)
    fine_count, coarse_count = idle_counts(sizes, position)
    values["idle_fine"] = fine_count * fine
    values["idle_pins"] = fine_count * pins
    values["idle_coarse"] = coarse_count * coarse
    values["total"] = sum(values[key] for key in PARTS)
    return values


def worst(totals):
    """Name and value of the largest of the positions' totals."""
    if not totals:
        raise BenchError("no position to compare")
    name = max(totals, key=lambda key: (totals[key], key))
    return name, totals[name]


def figures(sizes, results, tolerance=TOLERANCE):
    by_position = {}
    for position in positions(sizes):
        read = parts(sizes, results, position, 0)
        first = parts(sizes, results, position, 1)
        if not all(value >= 0 for key, value in read.items() if key != "pins"):
            raise BenchError(f"{position.name}: a supply delivers a negative mean current: {read}")
        change = abs(read["total"] - first["total"]) / read["total"]
        if not change <= tolerance:
            raise BenchError(f"{position.name}: the read cycle differs from the one before by {change:.1%}, "
                             f"more than {tolerance:.0%}, so the limit cycle has not settled")
        by_position[position.name] = read
    name, total = worst({key: value["total"] for key, value in by_position.items()})
    lines = [f"iq_ua = {total * 1e6:.4f}"]
    for key, value in by_position.items():
        lines.append(f"{key}_ua = {value['total'] * 1e6:.4f}")
    for part in PARTS:
        lines.append(f"{part}_ua = {by_position[name][part] * 1e6:.4f}")
    lines.append(f"worst_position = {POSITIONS.index(name) + 1}")
    return lines, by_position


def run_deck(run, folder):
    deck = folder / f"{run.name}.sp"
    deck.write_text(run.text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / f"{run.name}.log").write_text(done.stdout + done.stderr)
    stopped = re.search(r"(timestep too small|simulation interrupted|error)", done.stdout + done.stderr,
                        re.IGNORECASE)
    if done.returncode != 0 or stopped:
        reason = stopped.group(0) if stopped else f"exit code {done.returncode}"
        raise BenchError(f"ngspice stopped on {run.name} ({reason}); see {folder / (run.name + '.log')}")
    return done.stdout


def run(folder, header, netlist, sizes=None, wiring_path=WIRING, jobs=2):
    sizes = sizes or load_design(keys=KEYS)
    caps, provisional = wiring(wiring_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    runs = decks(sizes, header, netlist, caps)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outputs = list(pool.map(lambda item: run_deck(item, folder), runs))
    results = parse("\n".join(outputs))
    lines, _ = figures(sizes, results)
    lines += timing_figures(parse_timing("\n".join(outputs)))
    lines.append(f"spine_provisional = {1 if provisional else 0}")
    lines.append(f"spine_gclk_f_ff = {caps['gclk_f']:g}")
    return lines


def corner_figures(text, corner):
    """The figures that one corner's run printed, each a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = number(match.group(2), f"{corner} {match.group(1)}")
    names = ["iq_ua"] + [f"{name}_ua" for name in POSITIONS] + [f"{part}_ua" for part in PARTS]
    missing = [name for name in names + ["worst_position"] if name not in found]
    if missing:
        raise BenchError(f"{corner}: no figure {', '.join(missing)}")
    return found


def write_timing(folder, out=None, corners=CORNERS):
    """Gate-line timing of every corner from the timed run's log, as the loop bench reads it."""
    out = Path(out or ROOT / TIMING_FILE)
    lines = [f"# generated by python3 -m dldo_sizer.registerbench --timing from the register bench's {TIMED} run",
             "# delay from CLK rising at ctrl's CLK pin to the gate line crossing VDD/2, 10 to 90 % edge times", ""]
    for corner in corners:
        log = Path(folder) / corner / f"{TIMED}.log"
        if not log.is_file():
            raise BenchError(f"no {TIMED} run of the corner {corner} in {folder}")
        timing = parse_timing(log.read_text())
        lines.append(f"[{corner}]")
        lines += [f"{name}_ns = {value * 1e9:.4f}" for name, value in timing.items()]
        lines.append("")
    out.write_text("\n".join(lines))
    return out


def read_timing(corner, path=None):
    """The gate-line timing of one corner in s, each figure present and inside 0 to a quarter period."""
    path = Path(path or ROOT / TIMING_FILE)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} is missing; python3 -m dldo_sizer.registerbench --timing writes it") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    if corner not in data:
        raise BenchError(f"{path} has no corner {corner}")
    found = {}
    for name in TIMING_NAMES:
        value = data[corner].get(f"{name}_ns")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value * 1e-9 < PERIOD / 4:
            raise BenchError(f"{path}: {corner}.{name}_ns is {value!r}, not a time inside 0 to a quarter period")
        found[name] = value * 1e-9
    return found


def summary(folder, corners=CORNERS):
    """Markdown table of the worst position's parts at every corner, from the runs' command logs."""
    rows = ["| corner | worst position | top | active groups | CLK and UP pins | idle fine groups | "
            "their pins | idle coarse groups | register | " + " | ".join(POSITIONS) + " |",
            "|---" * (9 + len(POSITIONS)) + "|"]
    for corner in corners:
        log = Path(folder) / corner / "command.log"
        if not log.is_file():
            raise BenchError(f"no run of the corner {corner} in {folder}")
        found = corner_figures(log.read_text(), corner)
        worst_index = int(found["worst_position"])
        if not 1 <= worst_index <= len(POSITIONS):
            raise BenchError(f"{corner}: worst_position {worst_index} names no position")
        cells = [corner, POSITIONS[worst_index - 1]] + [f"{found[part + '_ua']:.3f} uA" for part in PARTS]
        cells += [f"{found['iq_ua']:.2f} uA"] + [f"{found[name + '_ua']:.2f}" for name in POSITIONS]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows)


def signoff_environment(program):
    """The run folder, model header and netlist that signoff hands a command bench, or None after one line."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: {program}: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.registerbench",
                                     description="register VDD current bench, run by signoff for each corner")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("REGISTER_BENCH_JOBS", "2")),
                        help="ngspice runs at once (default %(default)s)")
    parser.add_argument("--summary", metavar="FOLDER",
                        help="print the table by part from a sign-off run's folder of this bench instead")
    parser.add_argument("--timing", metavar="FOLDER",
                        help=f"write the gate-line timing of a sign-off run's folder of this bench to {TIMING_FILE}")
    args = parser.parse_args(argv)
    if args.timing:
        try:
            path = write_timing(args.timing)
        except (BenchError, OSError) as error:
            print(f"error: registerbench: {error}", file=sys.stderr)
            return 1
        print(f"registerbench: wrote {path}")
        return 0
    if args.summary:
        try:
            print(summary(args.summary))
        except (BenchError, OSError) as error:
            print(f"error: registerbench: {error}", file=sys.stderr)
            return 1
        return 0
    found = signoff_environment("registerbench")
    if found is None:
        return 2
    folder, header, netlist = found
    try:
        lines = run(folder, header, netlist, jobs=args.jobs)
    except (BenchError, SizingError, OSError) as error:
        print(f"error: registerbench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
