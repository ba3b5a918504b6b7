import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter, defaultdict
from pathlib import Path

from . import registerbench as bench
from .sizing import SizingError, load_design

ROOT = Path(__file__).resolve().parent.parent
ROUTED = {"ctrl_top": ROOT / "build" / "ctrl_top" / "ctrl_top.v",
          "ctrl_group": ROOT / "build" / "ctrl_group" / "ctrl_group.v"}
EXTRACTED = ROOT / "build" / "extracted"
RUN_LOGS = ROOT / "build" / "signoff" / "dldo" / "spec" / "register" / "tt"
LIBERTY = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
VOLTS = 1.8
SLEW_NS = 0.05
# gate of one fine unit: 8.3 fF/um2 of thin oxide over W x L, and about 0.25 fF/um of overlap at each side
OXIDE_FF_PER_UM2 = 8.3
OVERLAP_FF_PER_UM = 0.25
# the bench's figure must lie within this ratio of the estimate, which a factor of two in either way breaks
BAND = (0.7, 1.4)
POSITION = "inside"

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.DOTALL | re.MULTILINE)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")


class HandError(RuntimeError):
    pass


def plain(name):
    """A net name as both the routed netlist and the extraction spell it."""
    return re.sub(r"[\\_$\s]", "", name).lower()


def block(text, start):
    """The text between the brace that opens at or after start and the brace that closes it."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise HandError("unbalanced braces in the Liberty file")


def numbers(text):
    return [float(word) for word in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def table(text, kind):
    match = re.search(rf"{kind}\s*\([^)]*\)\s*\{{", text)
    if not match:
        return None
    body = block(text, match.start())
    first = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
    second = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
    values = re.search(r"values\s*\((.*?)\)\s*;", body, re.DOTALL)
    if not values:
        raise HandError(f"a {kind} table without values")
    rows = numbers(values.group(1))
    if not first:
        if len(rows) != 1:
            raise HandError(f"a {kind} table of {len(rows)} values without index_1")
        return [0.0], None, [rows]
    index_1 = numbers(first.group(1))
    index_2 = numbers(second.group(1)) if second else None
    width = len(index_2) if index_2 else 1
    if len(rows) != len(index_1) * width:
        raise HandError(f"a {kind} table of {len(rows)} values for {len(index_1)} by {width} points")
    return index_1, index_2, [rows[k * width:(k + 1) * width] for k in range(len(index_1))]


def interpolate(axis, values, point):
    if len(axis) == 1:
        return values[0]
    index = min(max(bisect.bisect_left(axis, point), 1), len(axis) - 1)
    low, high = axis[index - 1], axis[index]
    share = (min(max(point, low), high) - low) / (high - low)
    return values[index - 1] + share * (values[index] - values[index - 1])


def lookup(found, slew, load):
    index_1, index_2, rows = found
    if index_2 is None:
        return interpolate(index_1, [row[0] for row in rows], slew)
    return interpolate(index_1, [interpolate(index_2, row, load) for row in rows], slew)


def liberty(path, cells):
    """Input capacitance in pF, internal energy tables in pJ and leakage in nW of each named cell."""
    text = Path(path).read_text()
    result = {}
    for cell in sorted(cells):
        match = re.search(rf'cell\s*\(\s*"{re.escape(cell)}"\s*\)\s*\{{', text)
        if not match:
            raise HandError(f"{path} has no cell {cell}")
        body = block(text, match.start())
        leakage = re.search(r"cell_leakage_power\s*:\s*([-+\d.eE]+)", body)
        pins = {}
        for pin in re.finditer(r'\bpin\s*\(\s*"(\w+)"\s*\)\s*\{', body):
            pin_body = block(body, pin.start())
            direction = re.search(r"direction\s*:\s*\"?(\w+)", pin_body)
            capacitance = re.search(r"\bcapacitance\s*:\s*([-+\d.eE]+)", pin_body)
            powers = []
            for power in re.finditer(r"internal_power\s*\(\s*\)\s*\{", pin_body):
                power_body = block(pin_body, power.start())
                related = re.search(r"related_pin\s*:\s*\"(\w+)\"", power_body)
                powers.append((related.group(1) if related else None, table(power_body, "rise_power"),
                               table(power_body, "fall_power")))
            pins[pin.group(1)] = {"direction": direction.group(1) if direction else "",
                                  "capacitance": float(capacitance.group(1)) if capacitance else 0.0,
                                  "power": powers}
        result[cell] = {"leakage_nw": float(leakage.group(1)) if leakage else 0.0, "pins": pins}
    return result


def routed(path):
    """Cell instances of a routed netlist as (cell, name, {pin: net})."""
    text = Path(path).read_text()
    found = []
    for match in INSTANCE.finditer(text):
        connections = {pin: net.strip() for pin, net in PIN.findall(match.group(3))}
        found.append((match.group(1), match.group(2), connections))
    if not found:
        raise HandError(f"{path} has no kit cell instance")
    return found


def wiring(path):
    """Extracted capacitance in pF on each net, a coupling capacitor counted at both of its nets."""
    total = Counter()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1].upper() == "C":
            value = float(words[3])
            total[plain(words[1])] += value * 1e12
            total[plain(words[2])] += value * 1e12
    if not total:
        raise HandError(f"{path} holds no capacitor")
    return total


def testbench(sizes, position):
    """Gate-level copy of the bench's run at one position: same periods, decisions and static neighbours."""
    fine, coarse = sizes["fine_bits"], sizes["coarse_bits"]
    (index,) = position.active
    code = bench.coarse_code(sizes)
    low = bench.GROUP_BITS * index
    pattern = "".join("1" if low + bit < fine and position.value(low + bit) else "0"
                      for bit in reversed(range(bench.GROUP_BITS)))
    below = 1 if index == 0 else position.value(low - 1)
    above = 0 if index == bench.groups(fine) - 1 else position.value(low + bench.GROUP_BITS)
    period = bench.PERIOD * 1e9
    first = bench.FIRST_EDGE * 1e9
    changes = [f"        #{period:g} up = ~up;" for _ in range(8)]
    return f"""`timescale 1ns / 1ps
module register_hand_tb;
    reg clk = 1'b0;
    reg up = 1'b0;
    reg rst_n = 1'b0;
    reg mode = 1'b0;
    wire gclk_f, gclk_c, upq_f, upq_c, load_f, load_c, bottom, top_bit;
    wire [{fine - 1}:0] pat_f;
    wire [{coarse - 1}:0] pat_c;
    wire [15:0] gate_n;

    ctrl_top top (.CLK(clk), .UP(up), .RST_N(rst_n), .MODE(mode), .PRESET({coarse.bit_length()}'d{code}),
        .F_BOTTOM(1'b{position.value(0)}), .F_TOP_N(1'b{1 - position.value(fine - 1)}), .C_BOTTOM(1'b{int(code > 0)}),
        .C_TOP_N(1'b{int(code < coarse)}), .GCLK_F(gclk_f), .GCLK_C(gclk_c), .UPQ_F(upq_f), .UPQ_C(upq_c),
        .LOAD_F(load_f), .LOAD_C(load_c), .PAT_F(pat_f), .PAT_C(pat_c));
    ctrl_group group (.CLK(gclk_f), .RST_N(rst_n), .UPQ(upq_f), .LOAD(load_f), .PAT(16'b{pattern}),
        .BELOW(1'b{below}), .ABOVE(1'b{above}), .BOTTOM(bottom), .TOP(top_bit), .GATE_N(gate_n));

    always #{period / 2:g} clk = ~clk;
    initial begin
        $dumpfile("hand.vcd");
        $dumpvars(1, top);
        $dumpvars(1, group);
        #{first - period / 2:g} clk = 1'b0;
    end
    initial begin
        #{bench.RESET_END * 1e9:g} rst_n = 1'b1;
        #{first + bench.MODE_DELAY * 1e9 - bench.RESET_END * 1e9:g} mode = 1'b1;
    end
    initial begin
        #{first + bench.DECISION_DELAY * 1e9:g} up = 1'b1;
{chr(10).join(changes)}
        $finish;
    end
endmodule
"""


def toggles(vcd, start_ns, stop_ns):
    """Rises and falls of every dumped bit inside the window, by scope and net."""
    names, counts, level, now = {}, defaultdict(lambda: [0, 0]), {}, 0.0
    scope = []
    text = Path(vcd).read_text()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "$scope":
            scope.append(words[2])
        elif words[0] == "$upscope":
            scope.pop()
        elif words[0] == "$var":
            width, code, name = int(words[2]), words[3], words[4]
            low = 0
            if len(words) > 5 and words[5].startswith("["):
                bounds = numbers(words[5].replace(":", " "))
                low = int(min(bounds))
            names.setdefault(code, []).append((scope[-1] if scope else "", name, width, low))
        elif line.startswith("#"):
            now = float(line[1:]) / 1000.0
        elif words[0][0] in "01xz" and len(words) == 1:
            change(names, counts, level, words[0][1:], words[0][0], now, start_ns, stop_ns)
        elif words[0][0] == "b":
            value = words[0][1:]
            for where in names.get(words[1], []):
                width = where[2]
                value_bits = value.rjust(width, value[0] if value[0] in "xz" else "0")
                for bit in range(width):
                    key = (words[1], bit)
                    changed(counts, level, key, (where[0], f"{where[1]}[{where[3] + bit}]"),
                            value_bits[width - 1 - bit], now, start_ns, stop_ns)
                break
    return counts


def change(names, counts, level, code, value, now, start_ns, stop_ns):
    for scope, name, _, _ in names.get(code, []):
        changed(counts, level, (code, scope, name), (scope, name), value, now, start_ns, stop_ns)


def changed(counts, level, key, label, value, now, start_ns, stop_ns):
    before = level.get(key)
    level[key] = value
    if start_ns <= now < stop_ns and before in ("0", "1") and value in ("0", "1") and before != value:
        counts[label][0 if value == "1" else 1] += 1


def simulate(sizes, position, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise HandError(f"{tool} is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise HandError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in [*ROUTED.values(), *sources]:
        if not path.is_file():
            raise HandError(f"{path} is missing; run make ctrl")
    (folder / "hand_tb.v").write_text(testbench(sizes, position))
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", "hand.vvp",
                               "hand_tb.v", *map(str, ROUTED.values()), *map(str, sources)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise HandError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[-400:]}")
    done = subprocess.run(["vvp", "-n", "hand.vvp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "hand.vcd").is_file():
        raise HandError(f"vvp failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return folder / "hand.vcd"


def unit_gate_pf(sizes_path=None):
    keys = {"unit_w_um": float, "unit_l_um": float}
    sizes = load_design(sizes_path, keys) if sizes_path else load_design(keys=keys)
    width, length = sizes["unit_w_um"], sizes["unit_l_um"]
    return (OXIDE_FF_PER_UM2 * width * length + 2 * OVERLAP_FF_PER_UM * width) * 1e-3


def estimate(sizes, position, counts, cells, library, extracted, spine, gate_pf):
    """Current in A of the top block, the active group and the CLK and UP pins from energies and C V f."""
    window = bench.READ_PERIODS * bench.PERIOD
    parts = {"top": 0.0, "groups": 0.0, "pins": 0.0}
    owner = {"top": "top", "group": "groups"}
    external = {("top", "CLK"): ("pins", spine["clk"] * 1e-3), ("top", "UP"): ("pins", spine["up"] * 1e-3),
                ("top", "GCLK_F"): ("top", spine["gclk_f"] * 1e-3),
                ("top", "UPQ_F"): ("top", spine["upq_f"] * 1e-3)}
    for bit in range(bench.GROUP_BITS):
        external[("group", f"GATE_N[{bit}]")] = ("groups", gate_pf + spine.get("gate", 0.0) * 1e-3)
    unmatched = []
    by_name = {(scope, plain(net)): value for (scope, net), value in counts.items()}
    for scope, instances in cells.items():
        part = owner[scope]
        loads = defaultdict(float)
        for cell, _, connections in instances:
            for pin, net in connections.items():
                info = library[cell]["pins"].get(pin)
                if info and info["direction"] == "input":
                    loads[plain(net)] += info["capacitance"]
        caps = extracted[scope]

        # switching of every net that toggles
        for (where, net), (rises, _) in counts.items():
            if where != scope or not rises:
                continue
            key = plain(net)
            if key not in caps and key not in loads:
                unmatched.append(f"{scope}.{net}")
                continue
            charge = rises * (caps.get(key, 0.0) + loads.get(key, 0.0)) * 1e-12 * VOLTS
            target = part
            if (scope, net.lstrip("\\")) in external:
                target, extra = external[(scope, net.lstrip("\\"))]
                charge += rises * extra * 1e-12 * VOLTS
            if scope == "top" and net in ("CLK", "UP"):
                target = "pins"
            parts[target] += charge / window

        # internal energy of every cell and its leakage
        for cell, _, connections in instances:
            pins = library[cell]["pins"]
            energy = 0.0
            for pin, net in connections.items():
                info = pins.get(pin)
                if not info or not info["power"]:
                    continue
                rises, falls = by_name.get((scope, plain(net)), (0, 0))
                if not rises and not falls:
                    continue
                load = caps.get(plain(net), 0.0) + loads.get(plain(net), 0.0)
                rise = [lookup(power[1], SLEW_NS, load) for power in info["power"] if power[1]]
                fall = [lookup(power[2], SLEW_NS, load) for power in info["power"] if power[2]]
                energy += rises * (sum(rise) / len(rise) if rise else 0.0)
                energy += falls * (sum(fall) / len(fall) if fall else 0.0)
            parts[part] += energy * 1e-12 / VOLTS / window
            parts[part] += library[cell]["leakage_nw"] * 1e-9 / VOLTS
    if unmatched:
        raise HandError(f"no capacitance for the toggling nets {', '.join(sorted(unmatched)[:6])}")
    parts["total"] = sum(parts.values())
    return parts


def hand(sizes=None, spine=None, folder=None):
    sizes = sizes or load_design(keys=bench.KEYS)
    spine = spine or bench.wiring()[0]
    position = next(item for item in bench.positions(sizes) if item.name == POSITION)
    if len(position.active) != 1:
        raise HandError(f"the {POSITION} position holds {len(position.active)} groups, the estimate one")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise HandError("PDK_ROOT is not set")
    lib = Path(pdk).joinpath(*LIBERTY)
    if not lib.is_file():
        raise HandError(f"{lib} is missing")
    cells = {"top": routed(ROUTED["ctrl_top"]), "group": routed(ROUTED["ctrl_group"])}
    for name in ("ctrl_top", "ctrl_group"):
        if not (EXTRACTED / f"{name}.spice").is_file():
            raise HandError(f"{EXTRACTED / name}.spice is missing; run signoff extract signoff/dldo.toml {name}")
    extracted = {"top": wiring(EXTRACTED / "ctrl_top.spice"), "group": wiring(EXTRACTED / "ctrl_group.spice")}
    library = liberty(lib, {cell for instances in cells.values() for cell, _, _ in instances})
    start, stop = bench.windows()[1]
    with tempfile.TemporaryDirectory() as temporary:
        vcd = simulate(sizes, position, Path(folder or temporary))
        counts = toggles(vcd, start * 1e9, stop * 1e9)
    counts = {("top" if scope == "top" else "group", name): value for (scope, name), value in counts.items()}
    return estimate(sizes, position, counts, cells, library, extracted, spine, unit_gate_pf())


def bench_parts(folder):
    """Parts of the bench's figure at the estimate's position, from the logs of a run folder or one file."""
    folder = Path(folder)
    logs = [folder] if folder.is_file() else sorted(folder.glob("*.log"))
    text = "\n".join(path.read_text() for path in logs if folder.is_file() or path.stem in bench.RUNS)
    results = bench.parse(text)
    sizes = load_design(keys=bench.KEYS)
    position = next(item for item in bench.positions(sizes) if item.name == POSITION)
    values = bench.parts(sizes, results, position)
    return {key: values[key] for key in ("top", "groups", "pins")}


def compare(measured, estimated, band=BAND):
    total = sum(measured.values())
    ratio = total / estimated["total"]
    if not band[0] <= ratio <= band[1]:
        raise HandError(f"the bench gives {total * 1e6:.2f} uA and the estimate {estimated['total'] * 1e6:.2f} uA, "
                        f"a ratio of {ratio:.2f} outside {band[0]} to {band[1]}")
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.registerhand",
                                     description="Liberty and C V f estimate of the register's current at tt")
    parser.add_argument("--run", default=str(RUN_LOGS), help="folder of the tt run of the register bench, or a file of its measure lines")
    args = parser.parse_args(argv)
    try:
        estimated = hand()
        measured = bench_parts(args.run)
        ratio = compare(measured, estimated)
    except (HandError, bench.BenchError, SizingError, OSError, ValueError) as error:
        print(f"error: registerhand: {error}", file=sys.stderr)
        return 1
    for key in ("top", "groups", "pins"):
        print(f"{key}: estimate {estimated[key] * 1e6:.2f} uA, bench {measured[key] * 1e6:.2f} uA")
    print(f"total: estimate {estimated['total'] * 1e6:.2f} uA, bench {sum(measured.values()) * 1e6:.2f} uA, "
          f"ratio {ratio:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
