import json
import re
import sys

from . import df
from .numbers import Parser, UsageError, number, output_file, output_folder
from .sampled import ModelError
from .sizing import SizingError
from .study import StudyError

# VIN given beside VDS and VOUT must be their sum within this much
VIN_TOLERANCE = 1e-6


def sweep(text, name):
    parts = text.split(":")
    if len(parts) == 1:
        return [number(parts[0], name)]
    if len(parts) != 3:
        raise UsageError(f"--{name}: expected VALUE or START:STOP:COUNT, got {text!r}")
    start, stop = number(parts[0], name), number(parts[1], name)
    if start == stop:
        raise UsageError(f"--{name}: START and STOP of a sweep must differ, got {text!r}")
    if not re.fullmatch(r"\d+", parts[2].strip()):
        raise UsageError(f"--{name}: the count must be a whole number, got {parts[2]!r}")
    count = int(parts[2])
    if count < 2:
        raise UsageError(f"--{name}: the count must be at least 2, got {count}")
    return [start + (stop - start) * k / (count - 1) for k in range(count)]


def beta_value(text):
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise UsageError(f"--beta must be an integer from 0 to 5, got {text!r}")
    value = int(text)
    if value not in df.BETA_RANGE:
        raise UsageError(f"--beta must be an integer from 0 to 5, got {value}")
    return value


def build_parser():
    parser = Parser(prog="dldo-sizer", description="LCO analysis and sizing of digital LDOs")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    analyze = commands.add_parser("analyze", help="possible LCO modes and their peak-to-peak amplitudes by the "
                                  "describing function")
    analyze.add_argument("--iunit", required=True, help="current of one unit in A (required)")
    analyze.add_argument("--iload", required=True, help="load current in A, or START:STOP:COUNT for a linear "
                         "sweep (required)")
    analyze.add_argument("--cl", required=True, help="output capacitance in F (required)")
    analyze.add_argument("--fs", required=True, help="sampling frequency in Hz (required; mega is meg, M is "
                         "refused)")
    analyze.add_argument("--vds", required=True, help="drop across the units in V (required)")
    analyze.add_argument("--vout", required=True, help="output voltage in V (required)")
    analyze.add_argument("--vin", help="input voltage in V; optional, and when given it must equal VDS + VOUT "
                         "(default: not checked)")
    analyze.add_argument("--beta", required=True, help="auxiliary units, an integer from 0 to 5 (required)")
    analyze.add_argument("--plant", default="table", choices=df.PLANTS,
                         help="plant phase: table for Table I, exact for the phase of P(z) (default: table)")
    analyze.add_argument("--load", default="resistive", choices=df.LOADS,
                         help="load model: resistive (R = VOUT / I_LOAD) or current (an ideal sink) "
                         "(default: resistive)")
    analyze.add_argument("--json", action="store_true",
                         help="print one JSON object with the inputs and every point (default: a text table)")

    paper = commands.add_parser("paper", help="the paper's conditions and mode maps")
    paper.add_argument("--plant", default="table", choices=df.PLANTS,
                       help="plant phase: table or exact (default: table)")
    paper.add_argument("--out", default=None,
                       help="folder for the PNG mode maps; its parent must exist (default: build/paper, made "
                       "with its parents)")
    paper.add_argument("--no-plots", action="store_true", help="print the report only and write no PNG "
                       "(default: the maps are written)")

    study = commands.add_parser("study", help="design window of the fine width and C_L over every condition "
                                "(about 3 minutes on one core)")
    study.add_argument("--doc", default="doc/study.md", help="Markdown report to write (default: doc/study.md)")
    study.add_argument("--plots", default="doc/study", help="folder for the PNG plots, made when its parent exists "
                       "(default: doc/study)")

    size = commands.add_parser("size", help="fine window, unit, C_L and trim from the specification and the data "
                               "(about half a minute on one core)")
    size.add_argument("--out", default="design/dldo.toml", help="sizes to write, TOML (default: design/dldo.toml)")
    size.add_argument("--limits", default="signoff/dldo.limits.toml",
                      help="locked limits of the block, TOML (default: signoff/dldo.limits.toml)")
    size.add_argument("--comparator", default="design/comparator_measured.toml",
                      help="comparator figures per corner, TOML (default: design/comparator_measured.toml)")
    size.add_argument("--unit-data", default="design/unit_current.txt",
                      help="unit current per um against VOUT at every condition, text table "
                      "(default: design/unit_current.txt)")
    size.add_argument("--capacitance", default="design/vout_cap.toml",
                      help="capacitance on VOUT of the extracted array and capacitor, TOML "
                      "(default: design/vout_cap.toml)")
    return parser


def run_analyze(args, out):
    values = {name: number(getattr(args, name), name) for name in ("iunit", "cl", "fs", "vds", "vout")}
    iloads = sweep(args.iload, "iload")
    beta = beta_value(args.beta)
    vin = None
    if args.vin is not None:
        vin = number(args.vin, "vin")
        if not values["vds"] < vin:
            raise UsageError(f"--vds must be below --vin, got {values['vds']:g} V against {vin:g} V")
        if not values["vout"] < vin:
            raise UsageError(f"--vout must be below --vin, got {values['vout']:g} V against {vin:g} V")
        total = values["vds"] + values["vout"]
        if abs(vin - total) > VIN_TOLERANCE * max(1.0, abs(vin)):
            raise UsageError(f"--vin {vin:g} V disagrees with --vds plus --vout, {total:g} V")

    points = []
    for iload in iloads:
        loop = df.Loop(iload=iload, beta=beta, load=args.load, **values)
        points.append(df.analyze(loop, args.plant))

    if args.json:
        inputs = dict(values, vin=vin, iload=args.iload.strip())
        json.dump(to_json(points, args.plant, beta, args.load, inputs), out, indent=1)
        out.write("\n")
        return
    out.write(f"plant phase: {args.plant}, beta = {beta}, load: {args.load}\n")
    out.write("iload (A)    tau/T_S    modes (M: phi rad, amplitude mV peak to peak)\n")
    for point in points:
        modes = "  ".join(mode_text(m) for m in point.modes) or "none"
        out.write(f"{point.loop.iload:<12.6g} {point.tau_over_ts:<10.4g} {modes}\n")
    if any(m.edge for point in points for m in point.modes):
        out.write(f"edge: phi lies within {df.EDGE_RAD:g} rad of an end of (0, pi/M); the margin is computed apart "
                  "from pi, so such a mode is listed the same way at every load\n")


def mode_text(mode):
    text = f"{mode.mode}: {mode.phi:.3f}, {mode.amplitude * 1e3:.3f}"
    if mode.edge:
        margin = f"{mode.margin:.1e}" if mode.margin > 0 else "below 1e-308"
        text += f" (edge, margin {margin} rad)"
    return text


def to_json(points, plant, beta, load, inputs):
    return {
        "inputs": {
            "iunit_a": inputs["iunit"],
            "iload_a": inputs["iload"],
            "cl_f": inputs["cl"],
            "fs_hz": inputs["fs"],
            "vds_v": inputs["vds"],
            "vout_v": inputs["vout"],
            "vin_v": inputs["vin"],
        },
        "plant": plant,
        "load": load,
        "beta": beta,
        "edge_rad": df.EDGE_RAD,
        "points": [
            {
                "iload_a": point.loop.iload,
                "tau_over_ts": point.tau_over_ts,
                "modes": [{"mode": m.mode, "phi_rad": m.phi, "amplitude_pp_v": m.amplitude, "edge": m.edge,
                           "margin_rad": m.margin} for m in point.modes],
            }
            for point in points
        ],
    }


def run_paper(args, out):
    from . import paper

    folder = None
    if not args.no_plots:
        if args.out is None:
            folder = output_folder("build/paper", "out", make_parents=True)
        else:
            folder = output_folder(args.out, "out")
    out.write(paper.report(args.plant) + "\n")
    if folder is not None:
        for path in paper.plot_maps(folder, args.plant):
            out.write(f"wrote {path}\n")


def run_size(args, out):
    from . import sizing

    target = output_file(args.out, "out")
    _, text = sizing.run(args.limits, args.comparator, args.unit_data, target, args.capacitance)
    out.write(text)
    out.write(f"wrote {target}\n")


def run_study(args, out):
    from . import sizing, study

    doc = output_file(args.doc, "doc")
    plots = output_folder(args.plots, "plots")
    progress = lambda text: print(text, file=sys.stderr, flush=True)  # noqa: E731
    progress("study: sizing the block as dldo-sizer size does")
    spec, inputs = sizing.read_inputs()
    sized = sizing.size(spec, inputs)
    progress("study: sweeping the window")
    cells = study.window(inputs, sized, progress=progress)
    path = study.write_report(inputs, sized, cells, doc, plots)
    out.write(f"wrote {path}\n")


def main(argv=None, out=None):
    out = out or sys.stdout
    try:
        args = build_parser().parse_args(argv)
        if args.command == "analyze":
            run_analyze(args, out)
        elif args.command == "paper":
            run_paper(args, out)
        elif args.command == "study":
            run_study(args, out)
        elif args.command == "size":
            run_size(args, out)
    except (UsageError, df.AnalysisError, ModelError, StudyError, SizingError) as error:
        print(f"dldo-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
