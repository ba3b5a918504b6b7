import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import decisions, df, registerbench, sampled, study
from .numbers import UsageError, number
from .sizing import OUTPUT as DESIGN
from .sizing import SizingError, load_design, read_inputs
from .units import CONDITIONS, Condition

ROOT = Path(__file__).resolve().parent.parent
LOOP = ROOT / "benches" / "loop.sp"
TRIM = ROOT / "benches" / "loop_trim.sp"
KEYS = {"fine_bits": int, "coarse_bits": int, "coarse_ratio": int, "beta": int, "trim_bits": int,
        "unit_w_um": float, "cout_units": int, "cout_unit_w_um": float, "cout_unit_l_um": float,
        "max_load_cap_pf": float}
CORNERS = ("tt", "slow_cold", "fast_hot")
VREF = 0.8

# schedule in clock periods: reset and preset, then regulation from REGULATE_EDGE on
PERIOD = 1 / study.FS
FIRST_EDGE = PERIOD / 2
EDGE = 0.2e-9
RESET_START = 5e-9
RESET_LOW = 10e-9
RESET_END = 30e-9
MODE_EDGE = 1
MODE_OFFSET = 30e-9
REGULATE_EDGE = MODE_EDGE + 1
SLEW_MARGIN = 4
SETTLE = 16
READ = 32
LOAD_OFFSET = 30e-9
LOAD_EDGE_TIME = 1e-9
WINDOW_LEAD = 1e-9
TIME_TOLERANCE = 1e-15
STEP = 20e-12
MAX_STEP = 5e-9

# trim search
TRIM_SPAN = 150e-3
TRIM_RESOLUTION = 0.25e-3
TRIM_NEAR = 3e-3
TRIM_DECISION_END = 12e-9
TRIM_STEPS = 5

LIGHT = 0.1e-3
HEAVY = 2e-3
LIGHT_POINTS = 4

TRIM_LINE = re.compile(r"^trim threshold (\S+) (\S+)\s*$")


class BenchError(RuntimeError):
    pass


@dataclass
class Point:
    iload: float
    start_edge: int
    predicted_mode: int = 0
    predicted_ripple_mv: float = 0.0
    df_ripple_mv: float = 0.0
    figures: dict = field(default_factory=dict)
    error: str = ""


@dataclass
class Segment:
    name: str
    cuser: float
    preset: int
    points: list
    model: object = None

    @property
    def stop_edge(self):
        return self.points[-1].start_edge + READ + 1


def seconds(value):
    return f"{value * 1e9:.6g}n"


def edge(index):
    return FIRST_EDGE + index * PERIOD


def condition(corner):
    if isinstance(corner, Condition):
        return corner
    for found in CONDITIONS:
        if found.name == corner:
            return found
    raise BenchError(f"no condition named {corner}; the loop bench knows {', '.join(CORNERS)}")


# gate-level register for d_cosim

def gate_names(sizes):
    return ([f"gf_n_{k}" for k in range(sizes["fine_bits"])],
            [f"gc_n_{k}" for k in range(sizes["coarse_bits"])])


def preset_bits(sizes):
    return sizes["coarse_bits"].bit_length()


def wrapper(sizes):
    """Scalar ports only, because d_cosim joins a vector port's bits most significant first."""
    fine, coarse = gate_names(sizes)
    presets = [f"preset_{k}" for k in range(preset_bits(sizes))]
    inputs = ["clk", "up", "rst_n", "mode"] + presets
    lines = ["`timescale 1ns / 1ps", "", "module ctrl_cosim ("]
    lines += [f"    input  wire {name}," for name in inputs]
    outputs = fine + coarse
    lines += [f"    output wire {name}{',' if k < len(outputs) - 1 else ''}" for k, name in enumerate(outputs)]
    lines += [");", ""]
    lines += ["    ctrl dut (", "        .CLK(clk),", "        .UP(up),", "        .RST_N(rst_n),", "        .MODE(mode),",
              f"        .PRESET({{{', '.join(reversed(presets))}}}),",
              f"        .GF_N({{{', '.join(reversed(fine))}}}),",
              f"        .GC_N({{{', '.join(reversed(coarse))}}})", "    );", "", "endmodule", ""]
    return "\n".join(lines), inputs, outputs


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"{model} is missing")
    return models


def register_sources(root=ROOT):
    sources = [root / "build" / "ctrl" / "ctrl.v", root / "build" / "ctrl_top" / "ctrl_top.v",
               root / "build" / "ctrl_group" / "ctrl_group.v"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing; make layout builds it")
    return sources


def unit_delay(timing):
    """Flop delay of the kit's models that puts the gate lines' mid-swing at the measured delay after CLK.

    The models delay only the sequential cells, so CLK to a gate line is exactly one flop delay. The
    adc_bridge adds its 10 ps and the dac_bridge reaches half swing half its ramp later."""
    delay = (timing["gate_delay_rise"] + timing["gate_delay_fall"]) / 2
    ramp = (ramp_time(timing["gate_rise"]) + ramp_time(timing["gate_fall"])) / 2
    value = delay - 10e-12 - ramp / 2
    if value <= 0:
        raise BenchError(f"the measured gate delay {delay * 1e9:.3f} ns leaves no flop delay")
    return value


def ramp_time(ten_ninety):
    # a linear ramp with the measured 10 to 90 % time
    return ten_ninety / 0.8


def compile_register(folder, sizes, timing, root=ROOT):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    text, inputs, outputs = wrapper(sizes)
    source = folder / "ctrl_cosim.v"
    source.write_text(text)
    image = folder / "ctrl_cosim.vvp"
    delay = unit_delay(timing)
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY=#{delay * 1e9:.3f}",
               f"-I{root / 'build' / 'ctrl'}", "-s", "ctrl_cosim", "-o", str(image), str(source),
               *map(str, register_sources(root)), *map(str, cell_models())]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed; see {folder / 'iverilog.log'}")
    return image, inputs, outputs


# prediction

def plant(corner, sizes, cuser, inputs=None):
    inputs = inputs or read_inputs()[1]
    register = sampled.Register(sizes["fine_bits"], sizes["coarse_ratio"], sizes["coarse_bits"])
    mim = study.mim_unit_cap(sizes["cout_unit_w_um"], sizes["cout_unit_l_um"])
    design = study.Design(sizes["unit_w_um"], register, sizes["beta"], sizes["cout_units"], mim, cuser)
    return study.plant_at(inputs, design, condition(corner), user=cuser > 0)


def unit_current(found):
    return float(found.unit.at(found.vref)[0])


def preset_for(found, iload):
    """Coarse code of the preset nearest the code that the sampled loop settles to at this load, and the
    number of fine units between the two."""
    result = sampled.simulate(found, [iload])
    return preset_near(found, int(round(float(result.codes[0].mean()))))


def preset_near(found, code):
    coarse, fine = found.register.preset([code])
    return int(coarse[0]), abs(int(found.register.code(coarse[0], fine[0])) - code)


def predict(found, iload, preset):
    half = found.register.fine_bits // 2
    result = sampled.simulate(found, [iload], preset=(preset, half))
    return int(result.modes[0]), float(result.ripple[0]) * 1e3


def df_amplitude_mv(found, iload, mode=1):
    """Peak-to-peak amplitude of the mode that the describing function gives for the plant, or 0 where it
    allows no such mode."""
    loop = df.Loop(iunit=unit_current(found), iload=iload, cl=found.c_total, fs=found.fs,
                   vds=found.vin - found.vref, vout=found.vref, beta=found.beta, load="current")
    for solved in df.analyze(loop).modes:
        if solved.mode == mode:
            return solved.amplitude * 1e3
    return 0.0


def segments(corner, iload, sizes, inputs=None, offset=0.0):
    """The segments of one run: at the light load four points a quarter unit apart, with no added capacitance
    and with the maximum; at the heavy load the row's load and one unit below. The model's comparator has
    the offset that the trim search left, so that the preset follows a threshold away from VREF."""
    found = []
    light = abs(iload - LIGHT) < 1e-9
    heavy = abs(iload - HEAVY) < 1e-9
    if not (light or heavy):
        raise BenchError(f"the loop bench has load points for {LIGHT * 1e3:g} and {HEAVY * 1e3:g} mA, "
                         f"not {iload * 1e3:g} mA")
    caps = [0.0, sizes["max_load_cap_pf"] * 1e-12] if light else [0.0]
    for cuser in caps:
        model = replace(plant(corner, sizes, cuser, inputs), offset=offset)
        unit = unit_current(model)
        loads = [iload + k * unit / 4 for k in range(LIGHT_POINTS)] if light else [iload, iload - unit]
        preset, distance = preset_for(model, loads[0])
        name = f"loop_{'light' if light else 'heavy'}_{'max' if cuser else 'none'}"
        found.append(laid_out(name, cuser, model, loads, preset, distance))
    return found


def laid_out(name, cuser, model, loads, preset, distance):
    first = REGULATE_EDGE + distance + SLEW_MARGIN + SETTLE
    points = []
    for index, load in enumerate(loads):
        start = first + index * (SETTLE + READ)
        mode, ripple = predict(model, load, preset)
        points.append(Point(load, start, mode, ripple, df_amplitude_mv(model, load)))
    return Segment(name, cuser, preset, points, model)


def moved(segment, code):
    """The segment again with the preset nearest the code that the loop reached at its first reversal."""
    preset, distance = preset_near(segment.model, code)
    return laid_out(segment.name, segment.cuser, segment.model, [point.iload for point in segment.points],
                    preset, distance)


def settles_in_time(segment, reversal):
    start = edge(segment.points[0].start_edge) - WINDOW_LEAD
    return reversal is not None and reversal <= start - SETTLE * PERIOD + WINDOW_LEAD + TIME_TOLERANCE


# decks

def fill(template, fields):
    try:
        return registerbench.fill(fields, template)
    except registerbench.BenchError as error:
        raise BenchError(str(error)) from None


def core_ports(netlist):
    return registerbench.ports(netlist, "dldo_core")


def core_line(pins, connect):
    return registerbench.instance("xcore", "dldo_core", pins, connect)


def trim_lines(sizes, code, vdd):
    bits = sizes["trim_bits"]
    mag = abs(code)
    lines = [f"vtrim{k} trim{k} 0 {vdd * (mag >> k & 1):g}" for k in range(bits)]
    lines.append(f"vtrim{bits} trim{bits} 0 {vdd if code < 0 else 0:g}")
    return "\n".join(lines)


def trim_alters(sizes):
    bits = sizes["trim_bits"]
    lines = []
    for k in range(bits):
        lines += [f"  let level = 1.8*(floor(mag/{2 ** k}) - 2*floor(mag/{2 ** (k + 1)}))", f"  alter vtrim{k} dc=$&level"]
    lines += ["  let level = 0", "  if code < 0", "    let level = 1.8", "  end", f"  alter vtrim{bits} dc=$&level"]
    return "\n".join(lines)


def connections(sizes, pins):
    connect = {"VIN": "vin", "VOUT": "vout", "VDD": "vdd", "VSS": "vss", "VREF": "vref", "CLK": "clk",
               "CLK_REG": "clk_reg", "UP": "up"}
    for k in range(sizes["trim_bits"] + 1):
        connect[f"TRIM{k}"] = f"trim{k}"
    for k in range(sizes["fine_bits"]):
        connect[f"GF{k}"] = f"gf{k}"
    for k in range(sizes["coarse_bits"]):
        connect[f"GC{k}"] = f"gc{k}"
    return connect


def trim_deck(sizes, header, netlist):
    pins = core_ports(netlist)
    gates = [f"vgf{k} gf{k} 0 1.8" for k in range(sizes["fine_bits"])]
    gates += [f"vgc{k} gc{k} 0 1.8" for k in range(sizes["coarse_bits"])]
    return fill(TRIM, {"header": header, "netlist": netlist, "core": core_line(pins, connections(sizes, pins)),
                       "gates": "\n".join(gates), "trim": trim_lines(sizes, 0, 1.8),
                       "full_code": 2 ** sizes["trim_bits"] - 1, "span": f"{TRIM_SPAN:g}",
                       "resolution": f"{TRIM_RESOLUTION:g}", "near": f"{TRIM_NEAR:g}",
                       "decision_end": seconds(TRIM_DECISION_END), "trim_alters": trim_alters(sizes)})


def parse_trim(text, sizes):
    """The code whose threshold lies nearest VREF, with its threshold in V."""
    found = []
    for line in text.splitlines():
        if line.startswith("trim undecided"):
            raise BenchError(f"the trim search met an undecided decision: {line}")
        if line.startswith("trim threshold"):
            match = TRIM_LINE.match(line.strip())
            if not match:
                raise BenchError(f"garbled trim line {line!r}")
            try:
                code, threshold = (registerbench.number(word, "trim threshold") for word in match.groups())
            except registerbench.BenchError as error:
                raise BenchError(str(error)) from None
            found.append((int(round(code)), threshold))
    if len(found) != TRIM_STEPS:
        raise BenchError(f"the trim search gave {len(found)} thresholds, not {TRIM_STEPS}")
    edge_band = TRIM_SPAN - TRIM_RESOLUTION
    for code, threshold in found[:2]:
        if abs(threshold) >= edge_band:
            raise BenchError(f"the threshold at trim code {code} lies at the end of the searched "
                             f"+-{TRIM_SPAN * 1e3:g} mV")
    gain = (found[1][1] - found[0][1]) / found[1][0] if found[1][0] else 0.0
    for code, threshold in found[2:]:
        guess = found[0][1] + gain * code
        if abs(threshold - guess) >= TRIM_NEAR - TRIM_RESOLUTION:
            raise BenchError(f"the threshold at trim code {code} lies at the end of the searched "
                             f"+-{TRIM_NEAR * 1e3:g} mV around {guess * 1e3:.2f} mV")
    if found[1][1] == found[0][1]:
        raise BenchError("the full trim code moves the threshold by less than the search resolution")
    full = 2 ** sizes["trim_bits"] - 1
    code, threshold = min(found, key=lambda item: (abs(item[1]), abs(item[0]), item[0]))
    if abs(code) > full:
        raise BenchError(f"trim code {code} lies outside +-{full}")
    return code, threshold


def digital_wave(changes, start, vdd):
    """PWL of a logic input with finite edges; every input gets an edge after time 0, because d_cosim sees
    no event at time 0."""
    points, level = [(0.0, vdd if start else 0.0)], start
    for time, new in changes:
        if new == level:
            continue
        points.append((time, vdd if level else 0.0))
        points.append((time + EDGE, vdd if new else 0.0))
        level = new
    return " ".join(f"{seconds(time)} {value:g}" for time, value in points)


def initial_changes(value):
    # opposite level first, then the value, both after time 0
    return [(RESET_START, 1 - value), (RESET_LOW, value)] if value else [(RESET_START, 1), (RESET_LOW, 0)]


def load_wave(segment):
    # every corner of the load lies 30 ns off the clock's, which keeps the time step clear of coinciding breakpoints
    start = edge(0) + LOAD_OFFSET
    points = [(0.0, 0.0), (start, 0.0), (start + PERIOD, segment.points[0].iload)]
    for previous, point in zip(segment.points, segment.points[1:]):
        step = edge(point.start_edge - SETTLE) + LOAD_OFFSET
        points += [(step, previous.iload), (step + LOAD_EDGE_TIME, point.iload)]
    return " ".join(f"{seconds(time)} {value:.6e}" for time, value in points)


def code_expression(sizes):
    fine = " + ".join(f"v(gf{k})" for k in range(sizes["fine_bits"]))
    coarse = " + ".join(f"v(gc{k})" for k in range(sizes["coarse_bits"]))
    # a linear sum is exact once the lines have settled, and keeps the time step free of steps
    return (f"({sizes['fine_bits']} + {sizes['coarse_ratio']}*{sizes['coarse_bits']}) - "
            f"(({fine}) + {sizes['coarse_ratio']}*({coarse}))/{{vdd}}")


def loop_deck(sizes, header, netlist, segment, image, inputs, outputs, trim_code, timing, vdd, data):
    pins = core_ports(netlist)
    presets = []
    for k in range(preset_bits(sizes)):
        value = segment.preset >> k & 1
        presets.append(f"vpreset{k} preset{k}_in 0 pwl({digital_wave(initial_changes(value), 0, vdd)})")
    analog_in = ["clk_reg", "up", "rst_n_in", "mode_in"] + [f"preset{k}_in" for k in range(preset_bits(sizes))]
    digital_in = [f"d_{name}" for name in inputs]
    fine, coarse = gate_names(sizes)
    digital_out = [f"d_{name}" for name in outputs]
    analog_out = [f"gf{k}" for k in range(len(fine))] + [f"gc{k}" for k in range(len(coarse))]
    register = [f"abridge [{' '.join(analog_in)}] [{' '.join(digital_in)}] to_logic",
                f"aregister [{' '.join(digital_in)}] [{' '.join(digital_out)}] register"]
    for start in range(0, len(analog_out), 32):
        register.append(f"adac{start // 32} [{' '.join(digital_out[start:start + 32])}] "
                        f"[{' '.join(analog_out[start:start + 32])}] to_gate")
    reset = digital_wave([(RESET_START, 1), (RESET_LOW, 0), (RESET_END, 1)], 0, vdd)
    mode = digital_wave([(RESET_START, 1), (RESET_LOW, 0), (edge(MODE_EDGE) + MODE_OFFSET, 1)], 0, vdd)
    stop = edge(segment.stop_edge)
    return fill(LOOP, {
        "header": header, "netlist": netlist, "core": core_line(pins, connections(sizes, pins)),
        "trim": trim_lines(sizes, trim_code, vdd), "load": load_wave(segment), "cuser": f"{segment.cuser:g}",
        "clock_delay": seconds(FIRST_EDGE - EDGE / 2), "edge": seconds(EDGE), "clock_high": seconds(PERIOD / 2 - EDGE),
        "period": seconds(PERIOD), "reset": reset, "mode": mode, "preset": "\n".join(presets),
        "gate_rise": f"{ramp_time(timing['gate_rise']):.4g}", "gate_fall": f"{ramp_time(timing['gate_fall']):.4g}",
        "image": image.name, "register": "\n".join(register), "code": code_expression(sizes),
        "step": seconds(STEP), "stop": seconds(stop), "max_step": seconds(MAX_STEP), "data": data})


def run_ngspice(deck, folder, name, stops=False):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    stopped = unexpected_stop(log, stops)
    if done.returncode != 0 or stopped:
        reason = stopped.group(0) if stopped else f"exit code {done.returncode}"
        raise BenchError(f"ngspice stopped on {name} ({reason}); see {folder / (name + '.log')}")
    return log


def unexpected_stop(log, stops):
    """The first sign in a log of a transient that did not end as the deck meant. A deck with stops ends each
    transient that meets one as interrupted, right after ngspice names the condition met."""
    found = re.search(r"(timestep too small|^error)", log, re.IGNORECASE | re.MULTILINE)
    if found:
        return found
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if "simulation interrupted" not in line.lower():
            continue
        before = [text for text in lines[max(0, index - 4):index] if text.strip()]
        if not (stops and any("condition met: stop" in text for text in before)):
            return re.search(r"simulation interrupted", line, re.IGNORECASE)
    return None


# figures

def run_segment(sizes, header, netlist, segment, image, ins, outs, code, timing, vdd, folder, data):
    run_ngspice(loop_deck(sizes, header, netlist, segment, image, ins, outs, code, timing, vdd, data),
                folder, segment.name)
    table = decisions.read_wrdata(folder / data)
    return table, first_reversal(table, vdd, edge(REGULATE_EDGE) - WINDOW_LEAD)


def reversal_code(table, reversal):
    time = decisions.column(table, "time")
    return int(round(float(np.interp(reversal - WINDOW_LEAD, time, decisions.column(table, "v(code)")))))


def first_reversal(table, vdd, after):
    edges = decisions.rising_edges(table["time"], decisions.column(table, "v(clk)"), vdd)
    edges = edges[(edges > after) & (edges + PERIOD / 4 < table["time"][-1])]
    found = decisions.sample_decisions(table["time"], decisions.column(table, "v(up)"), edges + PERIOD / 4, vdd)
    for index in range(1, len(found)):
        if found[index] != found[index - 1]:
            return edges[index]
    return None


def measure_point(table, point, vdd, total, reversal, first):
    start = edge(point.start_edge) - WINDOW_LEAD
    stop = edge(point.start_edge + READ) - WINDOW_LEAD
    if first:
        if reversal is None or reversal > start - SETTLE * PERIOD + WINDOW_LEAD + TIME_TOLERANCE:
            raise decisions.TransientError(f"fewer than {SETTLE} periods of settling between the first reversal "
                                          f"and the window at {start * 1e6:.3f} us")
    figures = decisions.measure(table, start, stop, vdd, vref=VREF, periods=READ, clock="v(clk)", up="v(up)",
                                vout="v(vout)", vin_current="i(vinput)", vdd_current="i(vlogic)",
                                load_current=point.iload, code="v(code)", total=total)
    figures["ripple_settled_mv"] = settled_ripple_mv(table, start, stop, vdd)
    return figures


def settled_ripple_mv(table, start, stop, vdd):
    """Range of VOUT just before each rising CLK edge of the window, where the comparator samples it. It
    leaves out the kickback and gate feedthrough around the edges, which the sampled model does not hold."""
    time = decisions.column(table, "time")
    edges = decisions.rising_edges(time, decisions.column(table, "v(clk)"), vdd)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 2:
        raise decisions.DecisionError(f"the window holds {len(edges)} rising CLK edges")
    levels = np.interp(edges - WINDOW_LEAD, time, decisions.column(table, "v(vout)"))
    return float(levels.max() - levels.min()) * 1e3


def worst(points):
    """Row figures of a run from its points: every point must regulate in mode 1 as predicted, and the
    ripple, DC error and IQ are the greatest of the points."""
    if not points:
        raise BenchError("no load point was measured")
    figures = {
        "regulated": min((point.figures.get("regulated", 0) for point in points), default=0),
        "mode": 1 if all(point.figures.get("mode") == 1 for point in points) else 0,
        "mode_agree": int(all(point.figures.get("mode", -1) == point.predicted_mode for point in points)),
    }
    errors = [abs(point.figures["ripple_settled_mv"] / point.predicted_ripple_mv - 1) for point in points
              if "ripple_settled_mv" in point.figures and point.predicted_ripple_mv > 0]
    if errors:
        figures["ripple_model_error"] = max(errors)
    for name in ("ripple_mv", "ripple_settled_mv", "dc_error_mv", "iq_ua"):
        values = [point.figures[name] for point in points if name in point.figures]
        if values:
            figures[name] = max(values)
    if figures["mode"] == 0:
        modes = sorted({point.figures.get("mode", 0) for point in points} - {1})
        figures["mode"] = modes[-1] if modes and modes[-1] else 0
    return figures


def run(folder, header, netlist, corner, iload, vdd, sizes=None, timing=None, inputs=None, root=ROOT):
    sizes = sizes or load_design(keys=KEYS)
    timing = timing or registerbench.read_timing(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    report = []

    image, ins, outs = compile_register(folder, sizes, timing, root)

    log = run_ngspice(trim_deck(sizes, header, netlist), folder, "trim", stops=True)
    code, threshold = parse_trim(log, sizes)
    report.append(f"trim code {code}, threshold {threshold * 1e3:+.2f} mV at 27 C")
    found = segments(corner, iload, sizes, inputs, offset=threshold)

    total = sizes["fine_bits"] + sizes["coarse_ratio"] * sizes["coarse_bits"]
    points = []
    for segment in found:
        data = f"{segment.name}.txt"
        table, reversal = run_segment(sizes, header, netlist, segment, image, ins, outs, code, timing, vdd,
                                      folder, data)

        # At 2 mA a unit moves VOUT by less than a millivolt, so a small miss of the model's code (a threshold
        # that drifts from 27 C to the corner, a comparator far from VREF) outlasts the slew margin. The
        # segment is then run once more from the code reached.
        if reversal is not None and not settles_in_time(segment, reversal):
            reached = reversal_code(table, reversal)
            segment = moved(segment, reached)
            report.append(f"{segment.name}: first reversal at code {reached}, too late for the window; "
                          f"run again from preset {segment.preset}")
            table, reversal = run_segment(sizes, header, netlist, segment, image, ins, outs, code, timing, vdd,
                                          folder, data)
        for point in segment.points:
            try:
                point.figures = measure_point(table, point, vdd, total, reversal, point is segment.points[0])
            except decisions.TransientError as error:
                raise BenchError(f"{segment.name} at {point.iload * 1e3:.5f} mA: {error}") from None
            except decisions.DecisionError as error:
                point.error = str(error)
                point.figures = dict(error.figures)
            report.append(f"{segment.name} {point.iload * 1e3:.5f} mA: preset {segment.preset}, predicted mode "
                          f"{point.predicted_mode} ripple {point.predicted_ripple_mv:.2f} mV (df {point.df_ripple_mv:.2f} mV); "
                          "measured "
                          + (" ".join(f"{key} {value:.4g}" for key, value in point.figures.items()))
                          + (f"; {point.error}" if point.error else ""))
            points.append(point)
    figures = worst(points)
    figures["trim_code"] = code
    return figures, report


def predictions(sizes, inputs=None):
    """Lines of the sampled model's mode and ripple at every point of the bench, from the bench's presets."""
    lines = []
    for corner in CORNERS:
        for iload in (LIGHT, HEAVY):
            for segment in segments(corner, iload, sizes, inputs):
                points = " ".join(f"{point.iload * 1e3:.5f} mA mode {point.predicted_mode} "
                                  f"{point.predicted_ripple_mv:.2f} mV;" for point in segment.points)
                lines.append(f"{corner} {segment.name} preset {segment.preset}: {points.rstrip(';')}")
    return lines


def signoff_point(prog, load=True):
    """Corner, VDD and, where asked, the load that signoff sets for one run, or None after a line on standard
    error."""
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        iload = number(os.environ["SIGNOFF_ILOAD"], "SIGNOFF_ILOAD") if load else None
    except KeyError as error:
        print(f"error: {prog}: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return None
    except UsageError as error:
        print(f"error: {prog}: {error}", file=sys.stderr)
        return None
    return corner, vdd, iload


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.loopbench",
                                     description="closed-loop bench of the extracted core, run by signoff")
    parser.add_argument("--predict", action="store_true",
                        help="print the sampled model's mode and ripple at every point of the bench and stop")
    parser.add_argument("--sizes", default=str(DESIGN), help="design file for --predict (default %(default)s)")
    args = parser.parse_args(argv)
    if args.predict:
        try:
            print("\n".join(predictions(load_design(args.sizes, keys=KEYS))))
        except (BenchError, SizingError, sampled.ModelError) as error:
            print(f"error: loopbench: {error}", file=sys.stderr)
            return 2
        return 0
    found = registerbench.signoff_environment("loopbench")
    if found is None:
        return 2
    folder, header, netlist = found
    point = signoff_point("loopbench")
    if point is None:
        return 2
    corner, vdd, iload = point
    try:
        figures, report = run(folder, header, netlist, corner, iload, vdd)
    except (BenchError, registerbench.BenchError, decisions.DecisionError, SizingError, OSError) as error:
        print(f"error: loopbench: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
