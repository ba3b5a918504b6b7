import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "comparator.toml", ROOT / "signoff" / "dldo.toml")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FOLDER = re.compile(r"^(?P<corner>.+?)(?:_iload_(?P<load>[^_]+))?$")
LOGS = ("command.log", "post.log")
# the long-form loop prints the loop bench's figures under another bench name
ALIASES = {"loop_long": "loop", "loop_noise": "loop", "loop_noise_seed2": "loop"}


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    min: float | None
    max: float | None
    stretch: bool
    samples: int
    unit: str
    statistic: str = ""
    loads: tuple = ()


@dataclass
class Verdict:
    row: Row
    corner: str
    load: str
    value: float
    state: str


def read_config(path, seen=None):
    """Rows of a configuration and of every file that it includes."""
    path = Path(path)
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CrossingError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None
    found = []
    if "include" in data:
        found += read_config(ROOT / data["include"], seen)
    for entry in data.get("spec", []):
        try:
            bench, figure = entry["figure"].split(".")
            loads = entry.get("at", {}).get("iload", ())
            loads = (loads,) if isinstance(loads, str) else tuple(loads)
            found.append(Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"),
                             bool(entry.get("stretch", False)), int(entry.get("samples", 0)), entry.get("unit", ""),
                             entry.get("statistic", ""), loads))
        except (KeyError, ValueError, AttributeError):
            raise CrossingError(f"{path}: garbled spec row {entry!r}") from None
    return found


def rows(configs=CONFIGS):
    found = []
    for config in configs:
        found += read_config(config)
    return found


def read_figures(text, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CrossingError(f"{where}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{where}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    return found


def read_runs(folder):
    """Figures of every run of a signoff sim folder, by bench, corner and load."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CrossingError(f"{folder} holds no spec folder of a signoff sim run")
    runs = {}
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        if "_sample_" in run.name:
            continue
        log = next((run / name for name in LOGS if (run / name).is_file()), None)
        if log is None:
            raise CrossingError(f"{run} holds no command.log or post.log")
        match = FOLDER.match(run.name)
        figures = read_figures(log.read_text(), log)
        if not figures:
            error = last_error(log)
            if error is None:
                raise CrossingError(f"{log} holds neither a figure nor an error line")
            figures = error
        bench = ALIASES.get(run.parent.name, run.parent.name)
        runs[(bench, match.group("corner"), match.group("load") or "")] = figures
    if not runs:
        raise CrossingError(f"{folder} holds no run")
    return runs


def last_error(log):
    lines = [line.strip() for line in log.read_text().splitlines() if line.startswith("error")]
    return lines[-1] if lines else None


def judge(row, value):
    if row.min is not None and value < row.min:
        state = "missed"
    elif row.max is not None and value > row.max:
        state = "missed"
    else:
        state = "met"
    if row.stretch:
        state = f"{state} (stretch)" if row.min is not None or row.max is not None else "measured (stretch)"
    return state


def verdicts(runs, found_rows):
    """A verdict for every row of a run's bench at the run's load; a run that failed gives each of them its
    error. Rows of a statistic over samples are left out, because a crossing runs once without mismatch."""
    result = []
    for (bench, corner, load), figures in sorted(runs.items()):
        for row in found_rows:
            if row.bench != bench or row.statistic or (row.loads and load not in row.loads):
                continue
            if isinstance(figures, str):
                result.append(Verdict(row, corner, load, math.nan, f"not measured: {figures}"))
            elif row.figure in figures:
                result.append(Verdict(row, corner, load, figures[row.figure], judge(row, figures[row.figure])))
            else:
                result.append(Verdict(row, corner, load, math.nan, f"not measured: no figure {row.figure}"))
    return result


def margin(item):
    if math.isnan(item.value):
        return -math.inf
    low = item.value - item.row.min if item.row.min is not None else math.inf
    high = item.row.max - item.value if item.row.max is not None else math.inf
    return min(low, high)


def worst(found):
    """The verdict furthest past or nearest to its bar, a run that measured nothing first."""
    if not found:
        raise CrossingError("no verdict to choose from")
    return min(found, key=lambda item: (margin(item), item.corner, item.load))


def worst_by_row(found):
    rows_seen = []
    for item in found:
        if item.row not in rows_seen:
            rows_seen.append(item.row)
    return [worst([item for item in found if item.row == row]) for row in rows_seen]


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}" if row.min != row.max else f"exactly {row.min:g}"
    if row.min is not None:
        return f"at least {row.min:g}"
    if row.max is not None:
        return f"at most {row.max:g}"
    return "no limit"


def table(found):
    lines = ["| row | corner | load | value | limit | state |", "|---|---|---|---|---|---|"]
    for item in found:
        unit = f" {item.row.unit}" if item.row.unit else ""
        note = ", nominal run of a row with samples" if item.row.samples else ""
        value = "-" if math.isnan(item.value) else f"{item.value:.4g}{unit}"
        limit = limit_text(item.row) + (unit if item.row.min is not None or item.row.max is not None else "")
        lines.append(f"| {item.row.name} | {item.corner} | {item.load or '-'} | {value} | {limit} | "
                     f"{item.state}{note} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.crossings",
                                     description="judge signoff sim runs at the crossings against the spec rows")
    parser.add_argument("folders", nargs="+", help="out folders of signoff sim runs")
    parser.add_argument("--worst", action="store_true", help="only the worst run of each row")
    args = parser.parse_args(argv)
    try:
        runs = {}
        for folder in args.folders:
            runs.update(read_runs(folder))
        found = verdicts(runs, rows())
        if args.worst:
            found = worst_by_row(found)
    except (CrossingError, OSError) as error:
        print(f"error: crossings: {error}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
