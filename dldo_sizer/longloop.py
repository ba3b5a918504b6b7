import argparse
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from . import capbench, decisions, loopbench, registerbench, unitbench
from .numbers import UsageError, number
from .sizing import SizingError, read_inputs
from .study import StudyError
from .units import CONDITIONS, EXTRACTED, Condition, UnitDataError

ROOT = Path(__file__).resolve().parent.parent
MODEL_DATA = ROOT / "design" / "crossings"
UNIT_DATA = MODEL_DATA / "unit_current.txt"
CAPACITANCE = MODEL_DATA / "vout_cap.toml"
TIMING = MODEL_DATA / "register_timing.toml"
NOISE = ROOT / "design" / "comparator_noise.toml"
REFERENCE = "vreference vref 0 0.8"
TOLERANCE = 1e-6

# The crossings of the long form, as signoff/crossings_dldo.toml names them. The comparator entry picks the
# locked corner whose measured decision time the sampled model takes, the one at the same temperature.
CROSSINGS = (
    Condition("sf_cold_vinlow", "sf", -40, 0.882, 1.80, "nom", "slow_cold"),
    Condition("ff_cold_vinhigh", "ff", -40, 0.918, 1.80, "nom", "slow_cold"),
    Condition("fs_cold_vinhigh", "fs", -40, 0.918, 1.80, "nom", "slow_cold"),
    Condition("ff_hot_low", "ff", 100, 0.882, 1.60, "nom", "fast_hot"),
    Condition("ff_rchigh", "ff", 27, 0.900, 1.80, "high", "tt"),
    Condition("ss_rclow", "ss", 27, 0.900, 1.80, "low", "tt"),
)


class LongError(RuntimeError):
    pass


# corners

def crossing(name):
    for found in CROSSINGS:
        if found.name == name:
            return found
    return None


def condition_for(corner, environ):
    """The bench's condition for a locked corner, or the crossing of that name once the corner that signoff
    ran agrees with it."""
    if corner in loopbench.CORNERS:
        return loopbench.condition(corner)
    found = crossing(corner)
    if found is None:
        known = ", ".join(list(loopbench.CORNERS) + [item.name for item in CROSSINGS])
        raise LongError(f"no corner named {corner}; the long-form loop knows {known}")
    if environ.get("SIGNOFF_PROCESS") != found.process:
        raise LongError(f"{corner}: signoff runs process {environ.get('SIGNOFF_PROCESS')!r}, the crossing "
                        f"names {found.process}")
    for key, expected in (("SIGNOFF_TEMP", found.temp), ("SIGNOFF_VDD", found.vdd), ("SIGNOFF_VIN", found.vin)):
        if key not in environ:
            raise LongError(f"{key} is not set; signoff runs this bench")
        try:
            value = number(environ[key], key)
        except UsageError as error:
            raise LongError(str(error)) from None
        if abs(value - expected) > TOLERANCE:
            raise LongError(f"{corner}: {key} is {value:g}, the crossing names {expected:g}")
    return found


def timing_for(corner, path=TIMING):
    try:
        if corner in loopbench.CORNERS:
            return registerbench.read_timing(corner)
        return registerbench.read_timing(corner, path)
    except registerbench.BenchError as error:
        raise LongError(str(error)) from None


def inputs_for(corner, unit_data=UNIT_DATA, capacitance=CAPACITANCE):
    """Model inputs of the sampled loop, with the crossings' own unit currents and capacitances."""
    try:
        if corner in loopbench.CORNERS:
            return read_inputs()[1]
        inputs = read_inputs(unit_data=unit_data, capacitance=capacitance)[1]
        found = crossing(corner)
        inputs.table.fine(found, 1.0)
        inputs.array_cap(found)
    except (SizingError, UnitDataError, StudyError) as error:
        raise LongError(str(error)) from None
    return inputs


# model data of the crossings

def missing_keys(keys, conditions=CROSSINGS):
    found = []
    for item in conditions:
        if item.key not in keys and item.key not in [other.key for other in found]:
            found.append(item)
    return found


def model_data(unit_data=unitbench.OUTPUT, capacitance=capbench.OUTPUT, out=MODEL_DATA, extracted=EXTRACTED):
    """The design's unit table and VOUT capacitance with rows added for every crossing that they lack."""
    known_units = {(item.process, float(item.temp), round(item.vin, 3)) for item in CONDITIONS}
    known_caps = set(capbench.read(capacitance)["conditions"])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    note = "# rows of the crossings that the design's table lacks added by python3 -m dldo_sizer.longloop --model-data"
    units = Path(unit_data).read_text().rstrip("\n").splitlines()
    caps = Path(capacitance).read_text().rstrip("\n").splitlines()
    units.insert(1, note)
    caps.insert(1, note)
    sizes = unitbench.load_design(keys=unitbench.KEYS)
    width, ratio = sizes["unit_w_um"], sizes["coarse_ratio"]
    with tempfile.TemporaryDirectory() as folder:
        for item in missing_keys(known_units):
            rows = unitbench.run_condition(extracted / "punit.spice", extracted / "punit_coarse.spice", item, folder)
            for vout, on, coarse_on, leak in rows:
                units.append(f"{item.process} {item.temp:g} {item.vin:.3f} {item.vdd:.2f} {vout:.3f} "
                             f"{on / width:.6e} {coarse_on / (ratio * width):.6e} {leak / width:.6e}")
        for item in missing_keys(known_caps):
            array, cap = capbench.run_condition(extracted / "parray.spice", extracted / "cout.spice", item, folder)
            caps += ["", "[[condition]]", f'process = "{item.process}"', f"temp = {item.temp:g}",
                     f"vin = {item.vin:.3f}", f"parray_pf = {array * 1e12:.4f}", f"cout_pf = {cap * 1e12:.4f}"]
    (out / "unit_current.txt").write_text("\n".join(units) + "\n")
    (out / "vout_cap.toml").write_text("\n".join(caps) + "\n")
    return out


# noise on VREF

def read_noise(corner, path=NOISE):
    """Input-referred sigma of the comparator in V at a corner."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LongError(f"{path} is missing; python3 -m dldo_sizer.cmpnoise --write makes it") from None
    except tomllib.TOMLDecodeError as error:
        raise LongError(f"{path}: {error}") from None
    entry = data.get(corner)
    if not isinstance(entry, dict):
        raise LongError(f"{path} has no corner {corner}")
    value = entry.get("sigma_uv")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LongError(f"{path}: {corner}.sigma_uv is {value!r}, not a positive number")
    return value * 1e-6


def with_noise(deck, sigma, seed):
    """The loop deck with a Gaussian source in series with VREF, a new value once per clock period.

    trrandom holds each value for one period from time 0, so a value changes at the falling CLK edge, half a
    period from the edge at which the comparator decides. ngspice keeps the first seed option that it reads, so
    the noise seed goes right after the title line, ahead of the one in the model header."""
    if deck.count(REFERENCE) != 1:
        raise LongError(f"the loop deck holds {deck.count(REFERENCE)} lines {REFERENCE!r}, not one")
    if not sigma > 0:
        raise LongError(f"the noise sigma {sigma!r} is not positive")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise LongError(f"the seed {seed!r} is not a whole number of at least 1")
    source = f"vreference vref 0 dc 0.8 trrandom(2 {loopbench.seconds(loopbench.PERIOD)} 0 {sigma:.6g} 0)"
    title, rest = deck.split("\n", 1)
    return f"{title}\n.option seed={seed}\n" + rest.replace(REFERENCE, source)


# figures

def run_counts(table, start, stop, vdd):
    """Complete runs of equal decisions in a window, by length."""
    time = decisions.column(table, "time")
    edges = decisions.rising_edges(time, decisions.column(table, "v(clk)"), vdd)
    edges = edges[(edges >= start) & (edges < stop)]
    found = decisions.sample_decisions(time, decisions.column(table, "v(up)"), edges + loopbench.PERIOD / 4, vdd)
    lengths = decisions.run_lengths(found)[1:-1]
    return {"runs_1": lengths.count(1), "runs_2": lengths.count(2),
            "runs_longer": sum(1 for length in lengths if length > 2)}


def measure_point(table, point, vdd, total, reversal, first):
    """Figures of one window. A window that holds no single mode keeps its ripple and DC error, and a
    first window that comes too early fails, as in the sign-off bench."""
    start = loopbench.edge(point.start_edge) - loopbench.WINDOW_LEAD
    stop = loopbench.edge(point.start_edge + loopbench.READ) - loopbench.WINDOW_LEAD
    if first and not (reversal is not None and reversal <= start - loopbench.SETTLE * loopbench.PERIOD
                      + loopbench.WINDOW_LEAD + loopbench.TIME_TOLERANCE):
        raise LongError(f"fewer than {loopbench.SETTLE} periods of settling between the first reversal and the "
                        f"window at {start * 1e6:.3f} us")
    error = ""
    try:
        figures = decisions.measure(table, start, stop, vdd, vref=loopbench.VREF, periods=loopbench.READ,
                                    clock="v(clk)", up="v(up)", vout="v(vout)", vin_current="i(vinput)",
                                    vdd_current="i(vlogic)", load_current=point.iload, code="v(code)", total=total)
    except decisions.DecisionError as raised:
        if not raised.figures:
            raise
        figures, error = dict(raised.figures), str(raised)
    figures["ripple_settled_mv"] = loopbench.settled_ripple_mv(table, start, stop, vdd)
    figures.update(run_counts(table, start, stop, vdd))
    return figures, error


def worst(points):
    figures = loopbench.worst(points)
    for name in ("runs_1", "runs_2", "runs_longer"):
        figures[name] = sum(point.figures.get(name, 0) for point in points)
    figures["dc_error_signed_mv"] = max((point.figures["dc_error_signed_mv"] for point in points
                                         if "dc_error_signed_mv" in point.figures), key=abs, default=0.0)
    return figures


def run_segment(sizes, header, netlist, segment, image, ins, outs, code, timing, vdd, folder, noise):
    data = f"{segment.name}.txt"
    deck = loopbench.loop_deck(sizes, header, netlist, segment, image, ins, outs, code, timing, vdd, data)
    if noise:
        deck = with_noise(deck, *noise)
    loopbench.run_ngspice(deck, folder, segment.name)
    table = decisions.read_wrdata(folder / data)
    return table, loopbench.first_reversal(table, vdd, loopbench.edge(loopbench.REGULATE_EDGE)
                                           - loopbench.WINDOW_LEAD)


def run(folder, header, netlist, found, iload, vdd, timing, inputs, noise=None, sizes=None):
    """The loop bench's run at one corner and load, optionally with noise = (sigma, seed) on VREF. The trim
    search stays noiseless, as a production trim averages its decisions."""
    sizes = sizes or loopbench.load_design(keys=loopbench.KEYS)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    report = []

    image, ins, outs = loopbench.compile_register(folder, sizes, timing)
    log = loopbench.run_ngspice(loopbench.trim_deck(sizes, header, netlist), folder, "trim", stops=True)
    code, threshold = loopbench.parse_trim(log, sizes)
    report.append(f"trim code {code}, threshold {threshold * 1e3:+.2f} mV at 27 C")
    if noise:
        report.append(f"noise on VREF: sigma {noise[0] * 1e6:.1f} uV, seed {noise[1]}")

    total = sizes["fine_bits"] + sizes["coarse_ratio"] * sizes["coarse_bits"]
    points = []
    for segment in loopbench.segments(found, iload, sizes, inputs, offset=threshold):
        table, reversal = run_segment(sizes, header, netlist, segment, image, ins, outs, code, timing, vdd,
                                      folder, noise)
        if reversal is not None and not loopbench.settles_in_time(segment, reversal):
            reached = loopbench.reversal_code(table, reversal)
            segment = loopbench.moved(segment, reached)
            report.append(f"{segment.name}: first reversal at code {reached}, too late for the window; "
                          f"run again from preset {segment.preset}")
            table, reversal = run_segment(sizes, header, netlist, segment, image, ins, outs, code, timing, vdd,
                                          folder, noise)
        for point in segment.points:
            try:
                point.figures, point.error = measure_point(table, point, vdd, total, reversal,
                                                           point is segment.points[0])
            except LongError as error:
                raise LongError(f"{segment.name} at {point.iload * 1e3:.5f} mA: {error}") from None
            report.append(f"{segment.name} {point.iload * 1e3:.5f} mA: preset {segment.preset}, predicted mode "
                          f"{point.predicted_mode} ripple {point.predicted_ripple_mv:.2f} mV; measured "
                          + " ".join(f"{key} {value:.4g}" for key, value in point.figures.items())
                          + (f"; {point.error}" if point.error else ""))
            points.append(point)
    figures = worst(points)
    figures["trim_code"] = code
    if noise:
        figures["noise_uv"] = noise[0] * 1e6
        figures["seed"] = noise[1]
    return figures, report


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.longloop",
                                     description="long-form loop bench at the crossings and with comparator noise")
    parser.add_argument("--noise", action="store_true",
                        help=f"add the comparator's input-referred noise of {NOISE.relative_to(ROOT)} to VREF")
    parser.add_argument("--seed", type=int, default=1, help="seed of the noise source (default %(default)s)")
    parser.add_argument("--model-data", action="store_true",
                        help=f"write the crossings' unit currents and VOUT capacitance to {MODEL_DATA.relative_to(ROOT)}")
    parser.add_argument("--timing", metavar="FOLDER",
                        help=f"write the crossings' gate timing from a register bench run's folder to "
                             f"{TIMING.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        if args.model_data:
            print(f"longloop: wrote {model_data()}")
            return 0
        if args.timing:
            path = registerbench.write_timing(args.timing, TIMING, corners=[item.name for item in CROSSINGS])
            print(f"longloop: wrote {path}")
            return 0
    except (LongError, registerbench.BenchError, unitbench.BenchError, capbench.CapacitanceError, SizingError,
            OSError) as error:
        print(f"error: longloop: {error}", file=sys.stderr)
        return 1

    found = registerbench.signoff_environment("longloop")
    if found is None:
        return 2
    folder, header, netlist = found
    point = loopbench.signoff_point("longloop")
    if point is None:
        return 2
    corner, vdd, iload = point
    try:
        condition = condition_for(corner, os.environ)
        noise = (read_noise(corner), args.seed) if args.noise else None
        figures, report = run(folder, header, netlist, condition, iload, vdd, timing_for(corner),
                              inputs_for(corner), noise)
    except (LongError, loopbench.BenchError, registerbench.BenchError, decisions.DecisionError, SizingError,
            OSError) as error:
        print(f"error: longloop: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
