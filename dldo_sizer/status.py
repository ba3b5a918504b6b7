"""Status of every specification row: met, not met or not built, from the last sign-off reports and the pending list.

    python3 -m dldo_sizer.status [--out doc/status.md]

It reads signoff/NAME.limits.toml and signoff/NAME.toml (the locked rows and the project's own rows),
build/signoff/NAME/report.json (written by `signoff run signoff/NAME.toml`) and signoff/pending. A missing or
garbled report, a row that the report does not judge and a report item it cannot read end the command with exit
code 2 and one line, so the table never shows a row it could not place.
"""
import argparse
import datetime
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("comparator", "dldo")
OUTPUT = ROOT / "doc" / "status.md"
# what the sign-off says of a row whose bench or layout does not exist
NOT_BUILT = re.compile(r"there is no \[\[bench\]\] named|has no layout yet")
# a figure, its unit where the row has one, and one or two bars: "3.78 uA (at most 6)", "0 (at least 1, at most 1)"
NUMBER = r"-?[0-9.]+(?:e[-+]?\d+)?"
FIGURE = re.compile(rf"^({NUMBER})(?: ([^\s(]+))? \((?:at most|at least) {NUMBER}(?:, at most {NUMBER})?\)(.*)$")


class StatusError(ValueError):
    pass


@dataclass
class Row:
    config: str
    name: str
    origin: str
    state: str
    figure: str
    limit: str
    reason: str


def _toml(path):
    if not path.is_file():
        raise StatusError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StatusError(f"{path}: not TOML: {error}") from None


def read_pending(path):
    if not path.is_file():
        raise StatusError(f"{path}: missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or parts[0].count(":") < 1:
            raise StatusError(f"{path}:{number}: not KEY REASON: {line!r}")
        rows[parts[0]] = parts[1].strip()
    return rows


def read_report(path):
    if not path.is_file():
        raise StatusError(f"{path}: missing; run signoff run signoff/{path.parent.name}.toml first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StatusError(f"{path}: not JSON: {error}") from None
    for key in ("version", "verdict", "checks", "figures"):
        if key not in report:
            raise StatusError(f"{path}: no {key!r}")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise StatusError(f"{path}: no spec check")
    return report


def spec_rows(config, signoff):
    locked = _toml(signoff / f"{config}.limits.toml").get("spec", [])
    own = _toml(signoff / f"{config}.toml").get("spec", [])
    return [(row, "specification") for row in locked] + [(row, "project") for row in own]


def limit_text(row):
    if "max" in row:
        return f"at most {row['max']:g} {row.get('unit', '')}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {row.get('unit', '')}".strip()
    return "none"


def place(config, row, origin, report, pending, path):
    name = row.get("name")
    if not name:
        raise StatusError(f"signoff/{config}: a spec row has no name")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    reason = pending.get(f"{config}:spec:{name}", "")
    limit = limit_text(row)
    if name in items:
        item = items[name]
        text = item.get("text", "")
        if item.get("status") == "pass":
            state = "met"
        elif item.get("status") == "fail":
            state = "not built" if NOT_BUILT.search(text) else "not met"
        else:
            raise StatusError(f"{path}: row {name} has status {item.get('status')!r}")
        if state == "not built":
            figure = "none"
        else:
            match = FIGURE.match(text)
            if not match:
                raise StatusError(f"{path}: cannot read the figure of row {name}: {text!r}")
            where = match.group(3).split(";")[0].strip()
            figure = " ".join(part for part in (match.group(1), match.group(2), where) if part)
        return Row(config, name, origin, state, figure, limit, reason)
    if row.get("stretch"):
        value = report["figures"].get(f"spec.{name}")
        if value is None:
            raise StatusError(f"{path}: stretch row {name} has no figure")
        unit = row.get("unit", "")
        if "max" in row or "min" in row:
            over = value > row["max"] if "max" in row else value < row["min"]
            state = "stretch, past its bar" if over else "stretch, within its bar"
        else:
            state = "stretch, no bar"
        return Row(config, name, origin, state, f"{value:.4g} {unit}".strip(), limit, reason)
    raise StatusError(f"{path}: the report does not judge row {name}")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit (not a git checkout)"
    return f"{head} with uncommitted changes" if dirty else head


def collect(signoff=ROOT / "signoff", reports=ROOT / "build" / "signoff", configs=CONFIGS):
    pending = read_pending(signoff / "pending")
    rows, runs = [], []
    for config in configs:
        path = reports / config / "report.json"
        report = read_report(path)
        stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        runs.append((config, report["version"], report["verdict"], stamp.strftime("%Y-%m-%d %H:%M UTC")))
        for row, origin in spec_rows(config, signoff):
            rows.append(place(config, row, origin, report, pending, path))
    others = [(key, reason) for key, reason in pending.items() if not re.match(r"^[^:]+:spec:", key)]
    return rows, runs, others


def render(rows, runs, others, at, run=""):
    lines = [
        "# Status of the specification rows",
        "",
        "This file is generated by `python3 -m dldo_sizer.status` from `signoff/pending` and the last sign-off "
        "reports (`build/signoff/NAME/report.json`); edit the generator, not this file.",
        "",
        f"The reports below were read at commit {at}{', from ' + run if run else ''}.",
        "",
        "| configuration | signoff version | verdict | report written |",
        "|---|---|---|---|",
    ]
    lines += [f"| {config} | {version} | {verdict} | {stamp} |" for config, version, verdict, stamp in runs]
    lines += ["", "| row | origin | state | worst figure | limit | pending reason |", "|---|---|---|---|---|---|"]
    for row in rows:
        reason = row.reason.replace("|", "/")
        lines.append(f"| {row.config}:{row.name} | {row.origin} | {row.state} | {row.figure} | {row.limit} | "
                     f"{reason} |")
    lines += ["", "Open items of `signoff/pending` that are not rows:", ""]
    lines += [f"- `{key}`: {reason}" for key, reason in others]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dldo_sizer.status", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(OUTPUT), help="Markdown table to write (default: doc/status.md)")
    parser.add_argument("--reports", default=str(ROOT / "build" / "signoff"),
                        help="folder of the sign-off reports (default: build/signoff)")
    parser.add_argument("--run", default="", help="words that name the run that wrote the reports (default: none)")
    args = parser.parse_args(argv)
    try:
        rows, runs, others = collect(reports=Path(args.reports))
        text = render(rows, runs, others, commit(), args.run)
        Path(args.out).write_text(text)
    except (StatusError, OSError) as error:
        print(f"status: {error}", file=sys.stderr)
        return 2
    print(f"status: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
