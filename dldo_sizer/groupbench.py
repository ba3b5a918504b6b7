import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "group.sp"
NETLIST = ROOT / "build" / "extracted" / "ctrl_group.spice"

PERIOD = 100e-9
SETTLE = 5e-9
CLOCK_TO_Q = 0.5e-9
EDGE = 0.3e-9
POSITION = 1
FIRST = 16 * POSITION
OUTPUTS = [f"q_{b}" for b in range(16)] + ["bottom", "top"]

# The outputs drive a unit gate (W L Cox is about 7 fF) and its wire, so each carries 20 fF.
GATE_LOAD = 20e-15

CORNERS = (
    ("tt", "tt", 27, 1.80),
    ("slow_cold", "ss", -40, 1.60),
    ("fast_hot", "ff", 100, 1.95),
)

CURRENT = re.compile(r"^current (\S+) (\S+) (\S+)\s*$")
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")
MEMORY = re.compile(r"^PEAK_KB (\d+)\s*$")


class BenchError(RuntimeError):
    pass


def program():
    """Decisions after reset as (mode, up, preset), and the current windows as decision ranges."""
    cycles = []
    windows = {}

    def preset(code):
        cycles.append((0, 0, code))

    def decide(pattern):
        cycles.extend((1, 1 if c == "U" else 0, 0) for c in pattern)

    for boundary in (FIRST, FIRST + 16):
        preset(boundary - 2)
        decide("UUDUUDUDD")

    for name, code in (("loop", FIRST + 8), ("held_ones", FIRST + 24), ("held_zeros", FIRST - 8)):
        preset(code)
        decide("UD")
        start = len(cycles)
        decide("UDUDUD" if name == "loop" else "UDUD")
        windows[name] = (start, len(cycles))
    return cycles, windows


def reference(cycles):
    """Whole-register code after the rising edge that follows each decision."""
    code, codes = 0, []
    for mode, up, preset in cycles:
        code = preset if not mode else max(code + (1 if up else -1), 0)
        codes.append(code)
    return codes


def edge(k):
    """Decision k is applied after rising edge k + 1 and shifts the register at edge k + 2."""
    return (k + 2) * PERIOD


def pwl(name, node, levels, delay, vdd):
    """A source that takes levels[k] at delay after rising edge k."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * PERIOD + delay
            points += [(t, levels[k - 1]), (t + EDGE, levels[k])]
    text = " ".join(f"{t * 1e9:.3f}n {v * vdd:.3f}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def stimulus(cycles, vdd):
    # edge 0 falls in reset, decision k is set after edge k + 1
    modes = [0] + [c[0] for c in cycles]
    ups = [0] + [c[1] for c in cycles]
    presets = [0]
    for mode, _, value in cycles:
        presets.append(presets[-1] if mode else value)
    codes = [0, 0] + reference(cycles)
    # an explicit clock: PULSE broke off at slow_cold with two breakpoints one rounding step apart
    clock = [(0.0, 0)]
    for k in range(len(cycles) + 3):
        clock += [(k * PERIOD, 0), (k * PERIOD + 0.5e-9, 1), (k * PERIOD + PERIOD / 2, 1),
                  (k * PERIOD + PERIOD / 2 + 0.5e-9, 0)]
    clock = " ".join(f"{t * 1e9:.3f}n {v * vdd:.3f}" for t, v in clock[1:])
    release = 1.25 * PERIOD * 1e9
    lines = [f"vclk clk 0 pwl({clock})", f"vrst rst_n 0 pwl(0 0 {release:.1f}n 0 {release + 0.5:.1f}n {vdd:.3f})",
             pwl("vmode", "mode", modes, SETTLE, vdd), pwl("vup", "up", ups, SETTLE, vdd)]
    lines += [pwl(f"vp{b}", f"p{b}", [(p >> b) & 1 for p in presets], SETTLE, vdd) for b in range(9)]
    # neighbour flops: the top bit of the group below and the bottom bit of the group above
    lines.append(pwl("vbelow", "below", [int(c > FIRST - 1) for c in codes], CLOCK_TO_Q, vdd))
    lines.append(pwl("vabove", "above", [int(c > FIRST + 16) for c in codes], CLOCK_TO_Q, vdd))
    return "\n".join(lines)


def deck_text(netlist, process, temp, vdd, data):
    lib = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise BenchError(f"the PDK library {lib} is missing (is PDK_ROOT set?)")
    cycles, windows = program()
    ns = lambda t: f"{t * 1e9:.1f}n"
    values = {
        "lib": lib, "process": process, "netlist": Path(netlist).resolve(), "temp": temp,
        "vdd": f"{vdd:.2f}",
        "stimulus": stimulus(cycles, vdd),
        "loads": "\n".join(f"c{node} {node} 0 {GATE_LOAD:.3e}" for node in OUTPUTS),
        "stop": ns(edge(len(cycles))),
        "outputs": " ".join(f"v({node})" for node in OUTPUTS), "data": data,
    }
    # a window opens one period early, so that it closes before the next preset's inputs move
    for name, (first, last) in windows.items():
        key = name.split("_")[-1]
        values[f"{key}_from"], values[f"{key}_to"] = ns(edge(first) - PERIOD), ns(edge(last) - PERIOD)
    text = DECK.read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    return text


def count_errors(data, vdd):
    """Decisions after which any output differs from the reference, and wrong outputs, 60 ns after the edge."""
    cycles, _ = program()
    codes = reference(cycles)
    rows = [[float(x) for x in line.split()] for line in Path(data).read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{data} holds no samples")
    step = rows[1][0] - rows[0][0]
    bad_cycles = bad_bits = 0
    for k, code in enumerate(codes):
        row = rows[min(int(round((edge(k) + 0.6 * PERIOD - rows[0][0]) / step)), len(rows) - 1)]
        levels = row[1::2]
        bits = [min(max(code - FIRST, 0), 16) > b for b in range(16)]
        expected = [not bit for bit in bits] + [bits[0], bits[15]]
        wrong = sum((level > vdd / 2) != want for level, want in zip(levels, expected))
        bad_bits += wrong
        bad_cycles += wrong > 0
    return len(codes), bad_cycles, bad_bits


def run_corner(netlist, corner, folder):
    name, process, temp, vdd = corner
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "group.sp"
    data = folder / "outputs.txt"
    deck.write_text(deck_text(netlist, process, temp, vdd, data.name))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["/usr/bin/time", "-f", "PEAK_KB %M", "ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True, timeout=7200)
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed at {name}: {(done.stderr or done.stdout).strip().splitlines()[-3:]}")
    if "simulation(s) aborted" in done.stdout or "Timestep too small" in done.stdout:
        raise BenchError(f"the transient stopped early at {name}, see {folder / 'ngspice.out'}")
    currents = [m for m in map(CURRENT.match, done.stdout.splitlines()) if m]
    elapsed = [float(x) for x in ELAPSED.findall(done.stdout)]
    memory = [m for m in map(MEMORY.match, done.stderr.splitlines()) if m]
    if len(currents) != 1 or len(elapsed) < 2 or not memory:
        raise BenchError(f"{name}: the run printed no current line, timing or memory")
    # ngspice gives the current into the source's positive terminal, so the group draws its negative
    loop, ones, zeros = (-float(x) * 1e6 for x in currents[0].groups())
    checked, bad_cycles, bad_bits = count_errors(data, vdd)
    cycles, _ = program()
    simulated_us = edge(len(cycles)) * 1e6
    return {
        "corner": name, "cycles": checked, "error_cycles": bad_cycles, "error_bits": bad_bits,
        "active_ua": loop, "idle_ones_ua": ones, "idle_zeros_ua": zeros,
        "read_s": elapsed[0], "s_per_us": (elapsed[1] - elapsed[0]) / simulated_us,
        "simulated_us": simulated_us, "peak_mb": int(memory[-1].group(1)) / 1024,
    }


def transistors(netlist):
    return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1].upper() in "XM"
               and "sky130_fd_pr__" in line)


def run(netlist=NETLIST, jobs=3, keep=None, corners=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"the netlist {netlist} is missing; run signoff extract signoff/dldo.toml ctrl_group")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(keep) if keep else Path(scratch)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            chosen = [c for c in CORNERS if not corners or c[0] in corners]
            results = list(pool.map(lambda c: run_corner(netlist, c, folder), chosen))
    return transistors(netlist), results


HEADER = ("corner", "decisions", "error decisions", "error outputs", "active uA", "idle ones uA",
          "idle zeros uA", "read s", "s per simulated us", "peak MB")


def table(count, results):
    lines = [f"transistors: {count}", "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    for r in results:
        lines.append(f"| {r['corner']} | {r['cycles']} | {r['error_cycles']} | {r['error_bits']} | "
                     f"{r['active_ua']:.3f} | {r['idle_ones_ua']:.4f} | {r['idle_zeros_ua']:.4f} | "
                     f"{r['read_s']:.1f} | {r['s_per_us']:.0f} | {r['peak_mb']:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.groupbench")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help="extracted ctrl_group netlist")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once, one ngspice thread each")
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--keep", help="folder for the decks, outputs and logs (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        count, results = run(args.netlist, args.jobs, args.keep, args.corner)
    except BenchError as error:
        print(f"error: groupbench: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(count, results))
    return 0 if all(r["error_cycles"] == 0 for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
