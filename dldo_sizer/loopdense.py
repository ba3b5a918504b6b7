import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import decisions, loopbench, registerbench, sampled
from .loopbench import BenchError, HEAVY, LIGHT
from .sizing import SizingError, load_design

NEAR_STEPS = 20
SPREAD_POINTS = 12
SLEW_LIMIT = 4
SEGMENT_POINTS = 12
CAPS = ("none", "max")

POINT_LINE = re.compile(
    r"^point (?P<cap>none|max) (?P<load>\S+) mA: segment (?P<segment>\S+) preset (?P<preset>\d+), predicted mode "
    r"(?P<predicted_mode>\d+) ripple (?P<predicted_ripple>\S+) mV; measured mode (?P<mode>\d+|mixed) ripple "
    r"(?P<ripple>\S+) mV settled (?P<settled>\S+) mV dc error (?P<dc_error>\S+) mV iq (?P<iq>\S+) uA; "
    r"(?P<agree>agrees|differs)(?:; (?P<note>.*))?$")


@dataclass
class Setup:
    folder: Path
    header: str
    netlist: str
    corner: str
    vdd: float
    sizes: dict
    timing: dict
    image: Path
    inputs: list
    outputs: list
    code: int
    threshold: float

    @property
    def total(self):
        return self.sizes["fine_bits"] + self.sizes["coarse_ratio"] * self.sizes["coarse_bits"]


def prepare(folder, header, netlist, corner, vdd, sizes=None, timing=None, root=loopbench.ROOT):
    """Register image and trim code of a run, as the loop bench makes them."""
    sizes = sizes or load_design(keys=loopbench.KEYS)
    timing = timing or registerbench.read_timing(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    image, inputs, outputs = loopbench.compile_register(folder, sizes, timing, root)
    log = loopbench.run_ngspice(loopbench.trim_deck(sizes, header, netlist), folder, "trim", stops=True)
    code, threshold = loopbench.parse_trim(log, sizes)
    return Setup(folder, header, netlist, corner, vdd, sizes, timing, image, inputs, outputs, code, threshold)


def run_segment(setup, segment):
    return loopbench.run_segment(setup.sizes, setup.header, setup.netlist, segment, setup.image, setup.inputs,
                                 setup.outputs, setup.code, setup.timing, setup.vdd, setup.folder,
                                 f"{segment.name}.txt")


# point grid

def grid(unit, near_steps=NEAR_STEPS, spread_points=SPREAD_POINTS, light=LIGHT, heavy=HEAVY):
    """Loads of the sweep: near_steps points a unit / near_steps apart from the light load, then spread_points on
    a logarithmic scale above it up to the heavy load."""
    if not unit > 0:
        raise BenchError(f"the unit current is {unit!r}, not above zero")
    if near_steps < 1 or spread_points < 1:
        raise BenchError("the grid needs at least one point near the light load and one above it")
    near = [light + k * unit / near_steps for k in range(near_steps)]
    spread = [light * (heavy / light) ** (k / spread_points) for k in range(1, spread_points + 1)]
    loads = near + spread
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise BenchError(f"a unit of {unit * 1e6:.3g} uA reaches past the first spread point at "
                         f"{spread[0] * 1e3:.4g} mA")
    return loads


def model_codes(model, loads):
    result = sampled.simulate(model, loads)
    return [float(row.mean()) for row in result.codes]


def grouped(codes, limit=SLEW_LIMIT, size=SEGMENT_POINTS):
    """Index lists of neighbouring points whose model codes lie at most limit units apart, in order and at most
    size points each. The size keeps the transients short enough to share out over the jobs."""
    if not len(codes):
        raise BenchError("no load points to group")
    groups = [[0]]
    for k in range(1, len(codes)):
        if abs(codes[k] - codes[k - 1]) <= limit and len(groups[-1]) < size:
            groups[-1].append(k)
        else:
            groups.append([k])
    return groups


def plan(corner, sizes, cap, inputs=None, offset=0.0):
    cuser = sizes["max_load_cap_pf"] * 1e-12 if cap == "max" else 0.0
    model = loopbench.replace(loopbench.plant(corner, sizes, cuser, inputs), offset=offset)
    loads = grid(loopbench.unit_current(model))
    codes = model_codes(model, loads)
    found = []
    for index, group in enumerate(grouped(codes)):
        first = loads[group[0]]
        preset, distance = loopbench.preset_for(model, first)
        found.append(loopbench.laid_out(f"dense_{cap}_{index:02d}", cuser, model, [loads[k] for k in group],
                                        preset, distance))
    return found


# figures

def measured_mode(point):
    """Mode of a measured point, 0 where its window held mixed run lengths."""
    return int(point.figures.get("mode", 0))


def agrees(point):
    return measured_mode(point) == point.predicted_mode


def point_line(cap, segment, point):
    figures = point.figures
    mode = measured_mode(point)
    text = (f"point {cap} {point.iload * 1e3:.5f} mA: segment {segment.name} preset {segment.preset}, "
            f"predicted mode {point.predicted_mode} ripple {point.predicted_ripple_mv:.3f} mV; measured mode "
            f"{mode if mode else 'mixed'} ripple {figures.get('ripple_mv', float('nan')):.3f} mV settled "
            f"{figures.get('ripple_settled_mv', float('nan')):.3f} mV dc error "
            f"{figures.get('dc_error_signed_mv', float('nan')):+.3f} mV iq {figures.get('iq_ua', float('nan')):.4f} "
            f"uA; {'agrees' if agrees(point) else 'differs'}")
    return text + (f"; {point.error}" if point.error else "")


def measure_segment(setup, segment):
    """Runs a segment, once more from the code reached where its first reversal comes too late, and measures
    every point. Returns the segment that ran and the lines of the command log."""
    notes = []
    table, reversal = run_segment(setup, segment)
    if reversal is not None and not loopbench.settles_in_time(segment, reversal):
        reached = loopbench.reversal_code(table, reversal)
        segment = loopbench.moved(segment, reached)
        notes.append(f"{segment.name}: first reversal at code {reached}, too late for the window; run again from "
                     f"preset {segment.preset}")
        table, reversal = run_segment(setup, segment)
    for point in segment.points:
        try:
            point.figures = loopbench.measure_point(table, point, setup.vdd, setup.total, reversal,
                                                    point is segment.points[0])
        except decisions.TransientError as error:
            point.error = f"not measured: {error}"
            point.figures = {}
        except decisions.DecisionError as error:
            point.error = str(error)
            point.figures = dict(error.figures)
            try:
                start = loopbench.edge(point.start_edge) - loopbench.WINDOW_LEAD
                stop = loopbench.edge(point.start_edge + loopbench.READ) - loopbench.WINDOW_LEAD
                point.figures["ripple_settled_mv"] = loopbench.settled_ripple_mv(table, start, stop, setup.vdd)
            except decisions.DecisionError:
                pass
    return segment, notes


def counts(results):
    """Per cap and in all: points, measured, agreeing and mode-1 points."""
    found = {}
    for cap, points in results.items():
        measured = [point for point in points if point.figures]
        found[cap] = {"points": len(points), "measured": len(measured),
                      "agree": sum(agrees(point) for point in measured),
                      "mode1": sum(measured_mode(point) == 1 for point in measured)}
    found["all"] = {key: sum(value[key] for value in list(found.values())) for key in
                    ("points", "measured", "agree", "mode1")}
    return found


def run(folder, header, netlist, corner, vdd, caps=CAPS, jobs=1, sizes=None, timing=None, inputs=None):
    setup = prepare(folder, header, netlist, corner, vdd, sizes, timing)
    report = [f"trim code {setup.code}, threshold {setup.threshold * 1e3:+.2f} mV at 27 C"]
    planned = [(cap, segment) for cap in caps
               for segment in plan(corner, setup.sizes, cap, inputs, offset=setup.threshold)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(lambda item: (item[0], *measure_segment(setup, item[1])), planned))

    results = {cap: [] for cap in caps}
    for cap, segment, notes in done:
        report += notes
        for point in segment.points:
            report.append(point_line(cap, segment, point))
            results[cap].append(point)
    found = counts(results)
    for cap, value in found.items():
        report.append(f"{cap}: {value['agree']} of {value['measured']} measured points agree with sampled, "
                      f"{value['mode1']} run mode 1, {value['points'] - value['measured']} not measured")
    figures = {"trim_code": setup.code, "points": found["all"]["points"], "measured": found["all"]["measured"],
               "mode_agree_count": found["all"]["agree"], "mode1_count": found["all"]["mode1"]}
    return figures, report


# command log

def parse_points(text):
    """Point lines of a command log as dicts; a line that starts like a point but does not parse fails."""
    found = []
    for number_, line in enumerate(text.splitlines(), 1):
        if not line.startswith("point "):
            continue
        match = POINT_LINE.match(line.strip())
        if not match:
            raise BenchError(f"line {number_} is a garbled point line: {line!r}")
        row = match.groupdict()
        try:
            for key in ("load", "predicted_ripple", "ripple", "settled", "dc_error", "iq"):
                row[key] = float(row[key])
        except ValueError:
            raise BenchError(f"line {number_} holds a figure that is not a number: {line!r}") from None
        row["predicted_mode"] = int(row["predicted_mode"])
        row["mode"] = 0 if row["mode"] == "mixed" else int(row["mode"])
        row["preset"] = int(row["preset"])
        row["agree"] = row["agree"] == "agrees"
        if row["agree"] != (row["mode"] == row["predicted_mode"]):
            raise BenchError(f"line {number_} says {'agrees' if row['agree'] else 'differs'} for measured mode "
                             f"{row['mode']} against {row['predicted_mode']}")
        found.append(row)
    if not found:
        raise BenchError("the log holds no point lines")
    return found


def table(rows, cap):
    lines = ["| load | segment | predicted mode | sampled ripple | mode | ripple | settled ripple | DC error | IQ |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["cap"] != cap:
            continue
        mode = str(row["mode"]) if row["mode"] else "mixed"
        if not row["agree"]:
            mode = f"**{mode}**"
        lines.append(f"| {row['load']:.5f} mA | {row['segment'].rsplit('_', 1)[-1]} | {row['predicted_mode']} | "
                     f"{row['predicted_ripple']:.2f} mV | {mode} | {row['ripple']:.2f} mV | {row['settled']:.2f} mV | "
                     f"{row['dc_error']:+.2f} mV | {row['iq']:.3f} uA |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.loopdense",
                                     description="dense load sweep of the closed loop, run by signoff")
    parser.add_argument("--caps", default=",".join(CAPS), help="added capacitance, none, max or both")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOOP_DENSE_JOBS", "1")),
                        help="ngspice runs at once (default %(default)s)")
    parser.add_argument("--table", metavar="LOG", help="print the point tables of a run's command log and stop")
    args = parser.parse_args(argv)
    if args.table:
        try:
            rows = parse_points(Path(args.table).read_text())
        except (BenchError, OSError) as error:
            print(f"error: loopdense: {error}", file=sys.stderr)
            return 1
        for cap in CAPS:
            if any(row["cap"] == cap for row in rows):
                print(f"{cap}\n\n{table(rows, cap)}\n")
        return 0
    caps = tuple(word.strip() for word in args.caps.split(","))
    if not caps or any(cap not in CAPS for cap in caps):
        print(f"error: loopdense: --caps takes {' and '.join(CAPS)}, not {args.caps!r}", file=sys.stderr)
        return 2
    found = registerbench.signoff_environment("loopdense")
    if found is None:
        return 2
    point = loopbench.signoff_point("loopdense", load=False)
    if point is None:
        return 2
    corner, vdd, _ = point
    try:
        figures, report = run(*found, corner, vdd, caps=caps, jobs=args.jobs)
    except (BenchError, registerbench.BenchError, decisions.DecisionError, SizingError, OSError) as error:
        print(f"error: loopdense: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # a point that gave no figures at all leaves the sweep incomplete
    return 0 if figures["measured"] == figures["points"] else 1


if __name__ == "__main__":
    sys.exit(main())
