import argparse
import csv
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from . import status

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet.in.md"
OUTPUT = ROOT / "doc" / "datasheet.md"
FIELDS = ("@spec_table@", "@mode_table@", "@run@")
TYPICAL = "tt"
WHERE = re.compile(r"^(?P<corner>[a-z_]+)(?: (?P<condition>[a-z_]+=\S+))?(?: sample (?P<sample>\d+))?$")
POINT = re.compile(r"^(?P<segment>loop_\w+) (?P<load>[0-9.]+) mA: preset (?P<preset>\d+), predicted mode "
                   r"(?P<predicted>\d+) ripple (?P<ripple>[0-9.]+) mV \(df [0-9.]+ mV\); measured (?P<measured>.*)$")
RUN = re.compile(r"^(?P<corner>[a-z_]+)_iload_(?P<load>[0-9.]+m)(?:_sample_(?P<sample>\d+))?$")


class DatasheetError(ValueError):
    pass


@dataclass
class Line:
    config: str
    row: str
    condition: str
    unit: str
    limit: str
    state: str
    least: float
    typical: str
    greatest: float
    count: int


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; signoff run writes it")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not the table of signoff (row, where, value, unit)")
        values = []
        for number_, record in enumerate(reader, 2):
            where = f"{path}:{number_}"
            if None in record.values() or None in record:
                raise DatasheetError(f"{where}: wrong number of fields")
            values.append((record["row"], record["where"].strip(), number(record["value"], where), record["unit"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def split_where(where):
    """Corner, condition and sample of a place that signoff names, or None where it names no corner (area)."""
    match = WHERE.match(where)
    if not match:
        return None
    return match.group("corner"), match.group("condition") or "", match.group("sample")


def lines_of(config, values, rows):
    placed = {row.name: row for row in rows if row.config == config}
    groups = {}
    for name, where, value, unit in values:
        if name not in placed:
            raise DatasheetError(f"{config}: the values name row {name}, which the specification does not hold")
        place = split_where(where)
        condition = place[1] if place else ""
        groups.setdefault((name, condition), []).append((place, value, unit))
    found = []
    for (name, condition), items in groups.items():
        row = placed[name]
        numbers = [value for _, value, _ in items]
        typical = [value for place, value, _ in items if place and place[0] == TYPICAL and place[2] is None]
        sampled = [value for place, value, _ in items if place and place[2] is not None]
        if typical:
            text = f"{typical[0]:.4g}"
        elif sampled:
            text = f"{statistics.median(sampled):.4g} (median)"
        elif all(place is None for place, _, _ in items):
            text = f"{numbers[0]:.4g}"
        else:
            text = "none at tt"
        found.append(Line(config, name, condition, items[0][2], row.limit, row.state, min(numbers), text,
                          max(numbers), len(numbers)))
    return found


def spec_table(lines):
    table = ["| row | condition | least | typical | greatest | unit | limit | values | state of the row |",
             "|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        load = re.fullmatch(r"iload=([0-9.]+)m", line.condition)
        condition = f"{load.group(1)} mA" if load else line.condition
        table.append(f"| {line.config}:{line.row} | {condition} | {line.least:.4g} | {line.typical} | "
                     f"{line.greatest:.4g} | {line.unit} | {line.limit} | {line.count} | {line.state} |")
    return "\n".join(table)


def measured_figure(text, name, where):
    match = re.search(rf"(?:^| ){name} (\S+)", text)
    return number(match.group(1), where) if match else None


def read_points(loop_folder):
    """Predicted and measured mode of every point of every loop run, from the runs' command logs."""
    if not loop_folder.is_dir():
        raise DatasheetError(f"{loop_folder}: missing; signoff run writes the loop runs there")
    points = []
    for folder in sorted(loop_folder.iterdir()):
        run = RUN.match(folder.name)
        if not run:
            raise DatasheetError(f"{folder}: not a loop run that signoff names (CORNER_iload_LOAD[_sample_N])")
        log = folder / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: missing")
        found = 0
        for number_, text in enumerate(log.read_text().splitlines(), 1):
            if " mA: preset " not in text:
                continue
            where = f"{log}:{number_}"
            match = POINT.match(text.strip())
            if not match:
                raise DatasheetError(f"{where}: garbled point line {text!r}")
            measured = match.group("measured").split("; ")[0]
            points.append({
                "corner": run.group("corner"), "sample": run.group("sample") or "", "segment": match.group("segment"),
                "load": number(match.group("load"), where), "preset": int(match.group("preset")),
                "predicted": int(match.group("predicted")), "predicted_ripple": number(match.group("ripple"), where),
                "measured": measured_figure(measured, "mode", where),
                "settled": measured_figure(measured, "ripple_settled_mv", where)})
            found += 1
        if not found:
            raise DatasheetError(f"{log}: no point lines")
    if not points:
        raise DatasheetError(f"{loop_folder}: no loop runs")
    return points


def mode_table(points):
    table = ["| corner | sample | segment | load (mA) | preset | predicted mode | measured mode | predicted ripple (mV) | "
             "settled ripple (mV) |", "|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        measured = "none" if point["measured"] is None else f"{point['measured']:g}"
        settled = "none" if point["settled"] is None else f"{point['settled']:.2f}"
        table.append(f"| {point['corner']} | {point['sample'] or 'nominal'} | {point['segment']} | "
                     f"{point['load']:.5f} | {point['preset']} | {point['predicted']} | {measured} | "
                     f"{point['predicted_ripple']:.2f} | {settled} |")
    agree = sum(point["predicted"] == point["measured"] for point in points)
    table += ["", f"The measured mode equals the predicted one at {agree} of {len(points)} points."]
    return "\n".join(table)


def render(template, lines, points, run):
    for field in FIELDS:
        if template.count(field) != 1:
            raise DatasheetError(f"the template must hold {field} exactly once")
    if not run:
        raise DatasheetError("name the run that wrote the reports (--run)")
    text = template.replace("@spec_table@", spec_table(lines)).replace("@mode_table@", mode_table(points))
    return text.replace("@run@", run)


def build(reports, template, run, signoff=ROOT / "signoff"):
    rows, _, _ = status.collect(signoff=signoff, reports=reports)
    lines = []
    for config in status.CONFIGS:
        lines += lines_of(config, read_values(reports / config / "spec" / "values.csv"), rows)
    points = read_points(reports / "dldo" / "spec" / "loop")
    if not template.is_file():
        raise DatasheetError(f"{template}: missing")
    return render(template.read_text(), lines, points, run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.datasheet",
                                     description="write the datasheet from its template and a sign-off run")
    parser.add_argument("--reports", default=str(ROOT / "build" / "signoff"), help="default %(default)s")
    parser.add_argument("--template", default=str(TEMPLATE), help="default %(default)s")
    parser.add_argument("--out", default=str(OUTPUT), help="default %(default)s")
    parser.add_argument("--run", default="", help="words that name the run that wrote the reports")
    args = parser.parse_args(argv)
    try:
        text = build(Path(args.reports), Path(args.template), args.run)
        Path(args.out).write_text(text)
    except (DatasheetError, status.StatusError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
