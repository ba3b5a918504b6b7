import json
import re
import sys

from . import df
from .numbers import Parser, UsageError, number
from .sampled import ModelError
from .sizing import SizingError
from .study import StudyError

def sweep(text, name):
    parts = text.split(":")
    if len(parts) == 1:
        return [number(parts[0], name)]
    if len(parts) != 3:
        raise UsageError(f"--{name}: expected VALUE or START:STOP:COUNT, got {text!r}")
    start, stop = number(parts[0], name), number(parts[1], name)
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

    analyze = commands.add_parser("analyze", help="possible LCO modes and amplitudes by the describing function")
    analyze.add_argument("--iunit", required=True, help="unit current in A")
    analyze.add_argument("--iload", required=True, help="load current in A, or START:STOP:COUNT")
    analyze.add_argument("--cl", required=True, help="output capacitance in F")
    analyze.add_argument("--fs", required=True, help="sampling frequency in Hz")
    analyze.add_argument("--vds", required=True, help="drop across the units in V")
    analyze.add_argument("--vout", required=True, help="output voltage in V")
    analyze.add_argument("--vin", help="input voltage in V (optional check of VDS)")
    analyze.add_argument("--beta", required=True, help="auxiliary units, 0 to 5")
    analyze.add_argument("--plant", default="table", choices=df.PLANTS)
    analyze.add_argument("--load", default="resistive", choices=df.LOADS)
    analyze.add_argument("--json", action="store_true")

    paper = commands.add_parser("paper", help="the paper's conditions and mode maps")
    paper.add_argument("--plant", default="table", choices=df.PLANTS)
    paper.add_argument("--out", default="build/paper", help="folder for the PNG mode maps")
    paper.add_argument("--no-plots", action="store_true")

    study = commands.add_parser("study", help="design window of the fine width and C_L over every condition")
    study.add_argument("--doc", default="doc/study.md")
    study.add_argument("--plots", default="doc/study")

    size = commands.add_parser("size", help="fine window, unit, C_L and trim from the specification and the data")
    size.add_argument("--out", default="design/dldo.toml")
    size.add_argument("--limits", default="signoff/dldo.limits.toml")
    size.add_argument("--comparator", default="design/comparator_measured.toml")
    size.add_argument("--unit-data", default="design/unit_current.txt")
    size.add_argument("--capacitance", default="design/vout_cap.toml")
    return parser


def run_analyze(args, out):
    values = {name: number(getattr(args, name), name) for name in ("iunit", "cl", "fs", "vds", "vout")}
    iloads = sweep(args.iload, "iload")
    beta = beta_value(args.beta)
    if args.vin is not None:
        vin = number(args.vin, "vin")
        if not values["vds"] < vin:
            raise UsageError(f"--vds must be below --vin, got {values['vds']:g} V against {vin:g} V")
        if not values["vout"] < vin:
            raise UsageError(f"--vout must be below --vin, got {values['vout']:g} V against {vin:g} V")

    points = []
    for iload in iloads:
        loop = df.Loop(iload=iload, beta=beta, load=args.load, **values)
        points.append(df.analyze(loop, args.plant))

    if args.json:
        json.dump(to_json(points, args.plant, beta), out, indent=1)
        out.write("\n")
        return
    out.write(f"plant phase: {args.plant}, beta = {beta}, load: {args.load}\n")
    out.write("iload (A)    tau/T_S    modes (M: phi rad, amplitude mV)\n")
    for point in points:
        modes = "  ".join(f"{m.mode}: {m.phi:.3f}, {m.amplitude * 1e3:.3f}" for m in point.modes) or "none"
        out.write(f"{point.loop.iload:<12.6g} {point.tau_over_ts:<10.4g} {modes}\n")


def to_json(points, plant, beta):
    return {
        "plant": plant,
        "beta": beta,
        "points": [
            {
                "iload": point.loop.iload,
                "tau_over_ts": point.tau_over_ts,
                "modes": [{"mode": m.mode, "phi_rad": m.phi, "amplitude_v": m.amplitude} for m in point.modes],
            }
            for point in points
        ],
    }


def run_paper(args, out):
    from . import paper

    out.write(paper.report(args.plant) + "\n")
    if not args.no_plots:
        for path in paper.plot_maps(args.out, args.plant):
            out.write(f"wrote {path}\n")


def run_size(args, out):
    from . import sizing

    _, text = sizing.run(args.limits, args.comparator, args.unit_data, args.out, args.capacitance)
    out.write(text)
    out.write(f"wrote {args.out}\n")


def run_study(args, out):
    from . import sizing, study

    spec, inputs = sizing.read_inputs()
    sized = sizing.size(spec, inputs)
    cells = study.window(inputs, sized, progress=lambda text: print(text, file=sys.stderr, flush=True))
    path = study.write_report(inputs, sized, cells, args.doc, args.plots)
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
