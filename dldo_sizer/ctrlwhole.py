import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from . import registerbench as bench
from .registerbench import BenchError
from .sizing import SizingError, load_design

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "ctrl_whole.sp"
RUN = "whole"
BUFFERS = {"clock": "vclock", "clock_free": "vclock_free", "up": "vup_buffer", "up_free": "vup_free"}
SUPPLIES = {"ctrl": "vctrl"} | BUFFERS
MIN_GAP = 0.1e-9
OWNER = re.compile(r"^x(top|fine_\d+|coarse_\d+)_")
GATE_LINE = re.compile(r"^(GF_N|GC_N|fine_spare_n|coarse_spare_n)\[(\d+)\]$")


def position(sizes):
    """The register bench's inside position, which must be the code that the preset loads."""
    inside = bench.positions(sizes)[0]
    preset = sizes["fine_bits"] // 2
    if inside.bit != preset:
        raise BenchError(f"the preset loads F = {preset}, but the register bench's inside position toggles bit "
                         f"{inside.bit}, so the two runs would not compare")
    return inside


def clock_points(stop=bench.STOP):
    """Corner times of the clock's pulse source up to stop."""
    start = bench.FIRST_EDGE - bench.EDGE / 2
    found = []
    while start < stop:
        found += [start, start + bench.EDGE, start + bench.PERIOD / 2, start + bench.PERIOD / 2 + bench.EDGE]
        start += bench.PERIOD
    return found


def wave_points(changes):
    return [point for moment, _ in changes for point in (moment, moment + bench.EDGE)]


def stimulus_points():
    """Corner times of every source other than the clock."""
    return (wave_points(bench.decisions()) + wave_points([(bench.edge(0) + bench.MODE_DELAY, 1)])
            + wave_points([(bench.RESET_END, 1)]))


def check_gap(clock, others, least=MIN_GAP):
    """Least distance between a clock point and any other source's point; fails below least."""
    if not clock or not others:
        raise BenchError("no source points to compare")
    gap = min(abs(a - b) for a in clock for b in others)
    if not gap >= least:
        raise BenchError(f"a clock point lies {gap * 1e9:.3g} ns from another source's point, "
                         f"closer than {least * 1e9:.3g} ns")
    return gap


def owner(nodes, sizes):
    """Macro that a device of the flat extracted ctrl belongs to, from its nodes' instance prefixes.

    A device with no prefixed node sits on ctrl's own nets. On a gate line it is that group's output
    inverter, and every other one is a tie or a pattern driver of ctrl_top.
    """
    found = {match.group(1) for match in map(OWNER.match, nodes) if match}
    if len(found) > 1:
        raise BenchError(f"a device joins the macros {', '.join(sorted(found))}")
    if found:
        return found.pop().replace("_", "")
    for node in nodes:
        match = GATE_LINE.match(node)
        if match:
            bus, bit = match.group(1), int(match.group(2))
            fine = bus.startswith(("GF", "fine"))
            if bus.endswith("spare_n"):
                bit += sizes["fine_bits" if fine else "coarse_bits"]
            return f"{'fine' if fine else 'coarse'}{bit // bench.GROUP_BITS}"
    return "top"


def split(text, sizes):
    """The flat extracted ctrl with VDD cut into one port per macro (VDD_top, VDD_fine0 and so on) and VDD_routes
    for the capacitors between VDD and ctrl's own nets, and the names of the new supplies. A capacitor between
    VDD and a gate line counts with that line's group.

    The supply is one ideal node in the extraction, so the circuit is unchanged when every port is tied to the
    same source.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next((k for k, line in enumerate(lines) if re.match(r"\.subckt\s+ctrl\s", line, re.IGNORECASE)), None)
    if start is None:
        raise BenchError("the netlist has no subcircuit ctrl")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise BenchError("the subcircuit ctrl has no .ends")
    ports = lines[start].split()[2:]
    if "VDD" not in ports:
        raise BenchError("the subcircuit ctrl has no VDD port")

    owners, body = set(), []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) != 4:
                raise BenchError(f"capacitor {words[0]} is not NAME NODE NODE VALUE")
            nodes, rest = words[1:3], words[3:]
        elif kind == "x":
            model = next((k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise BenchError(f"device {words[0]} has no kit model")
            nodes, rest = words[1:model], words[model:]
        else:
            raise BenchError(f"unexpected line in ctrl: {line[:60]!r}")
        if "VDD" in nodes:
            others = [node for node in nodes if node != "VDD"]
            macro = kind == "x" or any(OWNER.match(node) or GATE_LINE.match(node) for node in others)
            name = owner(others, sizes) if macro else "routes"
            owners.add(name)
            nodes = [f"VDD_{name}" if node == "VDD" else node for node in nodes]
        body.append(" ".join([words[0]] + nodes + rest))
    supplies = sorted(owners)
    ports = [word for port in ports for word in ([f"VDD_{name}" for name in supplies] if port == "VDD" else [port])]
    return "\n".join(lines[:start] + [f".subckt ctrl {' '.join(ports)}"] + body + lines[end:]) + "\n", supplies


def ctrl_supplies(split_names=None):
    """Part name to source of ctrl's VDD: one source, or one for each supply of a split netlist."""
    if split_names is None:
        return {"ctrl": "vctrl"}
    return {f"vdd_{name}": f"vctrl_{name}" for name in split_names}


def circuit(sizes, netlist, split_names=None):
    fine, coarse = sizes["fine_bits"], sizes["coarse_bits"]
    code = bench.coarse_code(sizes)
    connect = {"CLK": "clk", "UP": "up", "RST_N": "rst_n", "MODE": "mode", "VSS": "vss"}
    if split_names is None:
        connect["VDD"] = "vdd_ctrl"
    else:
        connect |= {f"VDD_{name}": f"vdd_ctrl_{name}" for name in split_names}
    for bit in range(coarse.bit_length()):
        connect[f"PRESET[{bit}]"] = bench.level(code >> bit & 1)
    array = {"VIN": "vin", "VOUT": "vout"}
    for bit in range(fine):
        connect[f"GF_N[{bit}]"] = array[f"GF{bit}"] = f"gf{bit}"
    for bit in range(coarse):
        connect[f"GC_N[{bit}]"] = array[f"GC{bit}"] = f"gc{bit}"

    # the aux drive belongs to the core, so its gates are held off
    array_pins = bench.ports(netlist, "parray")
    for pin in array_pins:
        if re.fullmatch(r"GA\d+", pin):
            array[pin] = "vstim"
    return [bench.instance("xctrl", "ctrl", bench.ports(netlist, "ctrl"), connect),
            bench.instance("xarray", "parray", array_pins, array)]


def deck(sizes, header, netlist, split_names=None):
    position(sizes)
    check_gap(clock_points(), stimulus_points())
    supplies = ctrl_supplies(split_names) | BUFFERS
    sources = [f"{source} {source.replace('vctrl', 'vdd_ctrl')} 0 {{vdd}}"
               for source in ctrl_supplies(split_names).values()]
    fields = bench.common_fields(header, netlist)
    fields.update({"ctrl_supplies": "\n".join(sources), "circuit": "\n".join(circuit(sizes, netlist, split_names)),
                   "clock": bench.clock_wave(), "decisions": bench.step_wave(bench.decisions(), 0),
                   "measures": "\n".join(bench.measure_lines(RUN, list(supplies.items()))),
                   "saves": " ".join(f"i({source})" for source in supplies.values())})
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise BenchError(f"{TEMPLATE}: fields left unfilled: {', '.join(sorted(set(left)))}")
    return text


def currents(found, window, parts=("ctrl",)):
    """Mean current in A of each part of ctrl's VDD, of all of it and of its CLK and UP pins over one window
    (0 read, 1 settling)."""
    run = found.get(RUN, {})
    missing = [part for part in list(parts) + list(BUFFERS) if part not in run]
    if missing:
        raise BenchError(f"no measure of {', '.join(missing)}")
    drawn = {part: -run[part][window] / (bench.READ_PERIODS * bench.PERIOD) for part in list(parts) + list(BUFFERS)}
    pins = drawn["clock"] - drawn["clock_free"] + drawn["up"] - drawn["up_free"]
    ctrl = sum(drawn[part] for part in parts)
    return {part: drawn[part] for part in parts} | {"ctrl": ctrl, "pins": pins, "total": ctrl + pins}


def figures(text, parts=("ctrl",), tolerance=bench.TOLERANCE):
    found = bench.parse(text, runs=(RUN,))
    read, first = currents(found, 0, parts), currents(found, 1, parts)
    if not read["ctrl"] > 0:
        raise BenchError(f"ctrl's VDD delivers no current over the read cycle: {read['ctrl']:g} A")
    change = abs(read["total"] - first["total"]) / read["total"]
    if not change <= tolerance:
        raise BenchError(f"the read cycle differs from the one before by {change:.1%}, more than {tolerance:.0%}, "
                         f"so the limit cycle has not settled")
    lines = [f"whole_ua = {read['total'] * 1e6:.4f}", f"ctrl_ua = {read['ctrl'] * 1e6:.4f}",
             f"pins_ua = {read['pins'] * 1e6:.4f}", f"settle_change_pct = {change * 100:.4f}"]
    if tuple(parts) != ("ctrl",):
        lines += [f"{part}_ua = {read[part] * 1e6:.4f}" for part in parts]
    return lines


def printed(text, name, what):
    """One figure printed as 'name = number' in a command log."""
    values = [bench.FIGURE.match(line.strip()) for line in text.splitlines()]
    values = [match.group(2) for match in values if match and match.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"{what}: {'no' if not values else 'more than one'} figure {name}")
    return bench.number(values[0], f"{what} {name}")


def compare(whole_text, register_text):
    """The whole run's current against the register bench's inside sum at the same corner."""
    whole = printed(whole_text, "whole_ua", "whole run")
    inside = printed(register_text, "inside_ua", "register bench")
    if not inside > 0 or not whole > 0:
        raise BenchError(f"a current is not positive: whole {whole:g} uA, inside {inside:g} uA")
    return [f"whole_ua = {whole:.4f}", f"register_inside_ua = {inside:.4f}", f"ratio = {whole / inside:.4f}"]


def simulate(text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = folder / f"{RUN}.sp"
    path.write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{RUN}.log").write_text(done.stdout + done.stderr)
    stopped = re.search(r"(timestep too small|simulation interrupted|error)", done.stdout + done.stderr,
                        re.IGNORECASE)
    if done.returncode != 0 or stopped:
        reason = stopped.group(0) if stopped else f"exit code {done.returncode}"
        raise BenchError(f"ngspice stopped ({reason}); see {folder / (RUN + '.log')}")
    cost = [f"run_wall_s = {wall:.0f}", f"run_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}",
            f"run_peak_mb = {usage.ru_maxrss / 1024:.0f}"]
    return done.stdout, cost


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.ctrlwhole",
                                     description="VDD current of the whole extracted ctrl, run by signoff sim")
    parser.add_argument("--compare", nargs=2, metavar=("WHOLE", "REGISTER"),
                        help="print the ratio of this bench's current to the register bench's inside sum from the "
                             "two runs' command logs instead")
    parser.add_argument("--split", action="store_true",
                        help="cut ctrl's VDD into one supply for each macro and one for the routes, each measured")
    args = parser.parse_args(argv)
    if args.compare:
        try:
            lines = compare(*(Path(name).read_text() for name in args.compare))
        except (BenchError, OSError) as error:
            print(f"error: ctrlwhole: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    found = bench.signoff_environment("ctrlwhole")
    if found is None:
        return 2
    folder, header, netlist = found
    try:
        sizes = load_design(keys=bench.KEYS)
        names, parts = None, ("ctrl",)
        if args.split:
            text, names = split(Path(netlist).read_text(), sizes)
            netlist = Path(folder) / "cells_split.spice"
            netlist.write_text(text)
            parts = tuple(ctrl_supplies(names))
        output, cost = simulate(deck(sizes, header, netlist, names), folder)
        lines = figures(output, parts)
    except (BenchError, SizingError, OSError) as error:
        print(f"error: ctrlwhole: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + cost))
    return 0


if __name__ == "__main__":
    sys.exit(main())
