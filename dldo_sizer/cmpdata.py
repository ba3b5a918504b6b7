import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "design" / "comparator_measured.toml"
CELL = "cells/cmp.spice"
CORNERS = ("tt", "slow_cold", "fast_hot")
SIGMA_ROW = "offset_sigma"

# rows that give each figure, and which end of their values is the worst
FIGURES = {
    "residual_mv": (("offset_residual", "offset_residual_drift", "offset_residual_nominal"), max),
    "kickback_mv": (("kickback",), max),
    "t_decide_ns": (("decision_time",), max),
    "iq_ua": (("current",), max),
    "trim_step_mv": (("trim_step",), max),
    "range_ratio_min": (("trim_range_ratio",), min),
    "range_ratio_max": (("trim_range_ratio",), max),
    "range_margin_mv": (("trim_range",), min),
}


class DataError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DataError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or not isinstance(report.get("inputs"), dict):
        raise DataError(f"{path} is garbled: no checks or inputs")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or "status" not in spec:
        raise DataError(f"{path} holds no spec check, so the benches did not run")
    if spec["status"] == "error":
        raise DataError(f"{path}: the spec check could not run")
    return report


def read_values(path, report):
    """Every value that the run judged or recorded, as {row: [(where, value)]}, checked against the report's worst."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing; signoff writes it beside report.json")
    values = {}
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise DataError(f"{path} is garbled: the header is {rows[0] if rows else 'missing'}")
    for number, words in enumerate(rows[1:], 2):
        if len(words) < 3:
            raise DataError(f"{path} line {number} is garbled: {','.join(words)}")
        try:
            value = float(words[2])
        except ValueError:
            raise DataError(f"{path} line {number}: '{words[2]}' is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path} line {number}: {words[0]} at {words[1]} is {words[2]}, not a finite number")
        values.setdefault(words[0], []).append((words[1], value))
    figures = report.get("figures", {})
    for row, found in values.items():
        worst = figures.get(f"spec.{row}")
        if worst is not None and not any(math.isclose(worst, value, rel_tol=1e-9, abs_tol=1e-12) for _, value in found):
            raise DataError(f"{path} does not belong to the report: row {row} has no value {worst}")
    return values


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def per_corner(values, name):
    rows, pick = FIGURES[name]
    found = {}
    for row in rows:
        for where, value in values.get(row, []):
            found.setdefault(corner_of(where), []).append(value)
    result = {}
    for corner in CORNERS:
        if corner not in found:
            raise DataError(f"no value of {name} at {corner} (rows {', '.join(rows)})")
        result[corner] = pick(found[corner])
    return result


def offset_sigma(values):
    found = [value for where, value in values.get(SIGMA_ROW, []) if corner_of(where) == "tt" and "sigma" in where]
    if len(found) != 1:
        raise DataError(f"the row {SIGMA_ROW} gives {len(found)} sigma values at tt, not 1")
    return found[0]


def git(root, *args):
    try:
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DataError(f"git {' '.join(args)} could not run: {error}") from None
    return done.returncode, done.stdout


def run_commit(report, root, commit="HEAD"):
    """The commit whose files the run read. Every tracked input must equal that commit's copy."""
    code, out = git(root, "rev-parse", "--verify", f"{commit}^{{commit}}")
    if code:
        raise DataError(f"{commit} is not a commit of {root}")
    commit = out.decode().strip()
    checked = 0
    for path, digest in sorted(report["inputs"].items()):
        code, text = git(root, "show", f"{commit}:{path}")
        if code:
            continue
        if hashlib.sha256(text).hexdigest() != digest:
            raise DataError(f"the run read a {path} that differs from commit {commit[:10]}")
        checked += 1
    if not checked:
        raise DataError(f"no input of the run is tracked in commit {commit[:10]}")
    if CELL not in report["inputs"]:
        raise DataError(f"the run did not read {CELL}")
    return commit


def cell_trim(text):
    """Trim bits and LSB width of the cell that the run signed off."""
    joined = re.sub(r"\n\+", " ", text)
    head = re.search(r"(?im)^\.subckt\s+cmp\s+(.*)$", joined)
    if not head:
        raise DataError(f"{CELL} holds no subcircuit cmp")
    bits = len(re.findall(r"\bTRIM\d+\b", head[1])) - 1
    widths = {int(k): float(w) for k, w in re.findall(r"(?im)^xca(\d+)\s.*\bw=([\d.]+)", joined)}
    if bits < 1 or sorted(widths) != list(range(bits)):
        raise DataError(f"{CELL} has {bits} trim bits and capacitors {sorted(widths)}")
    for k, width in widths.items():
        if not math.isclose(width, widths[0] * 2 ** k, rel_tol=1e-6):
            raise DataError(f"{CELL}: trim capacitor {k} is {width:g} um wide, not {widths[0] * 2 ** k:g}")
    return bits, widths[0]


def number(value):
    if not isinstance(value, float):
        return str(value)
    text = f"{value:.4g}"
    return text if re.search(r"[.e]", text) else text + ".0"


def measured(report_path, root=ROOT, commit="HEAD"):
    report = read_report(report_path)
    values = read_values(Path(report_path).parent / "spec" / "values.csv", report)
    commit = run_commit(report, root, commit)
    _, text = git(root, "show", f"{commit}:{CELL}")
    bits, unit = cell_trim(text.decode())
    corners = {name: per_corner(values, name) for name in FIGURES}
    top = {
        "offset_sigma_mv": offset_sigma(values),
        "iq_ua": max(corners["iq_ua"].values()),
        "trim_bits": bits,
        "trim_unit_w_um": unit,
    }
    return commit, report.get("verdict", "unknown"), top, {corner: {name: corners[name][corner] for name in FIGURES}
                                                           for corner in CORNERS}


def write(report_path, out, root=ROOT, commit="HEAD"):
    commit, verdict, top, corners = measured(report_path, root, commit)
    try:
        shown = Path(report_path).resolve().relative_to(Path(root).resolve())
    except ValueError:
        shown = Path(report_path)
    lines = [
        f"# generated by python3 -m dldo_sizer.cmpdata from {shown}, signoff run at commit {commit}",
        f"# that run ended SIGNOFF {verdict}, and iq_ua at the top is the worst corner",
        *(f"{key} = {number(value)}" for key, value in top.items()),
    ]
    for corner, figures in corners.items():
        lines += ["", f"[{corner}]", *(f"{key} = {number(value)}" for key, value in figures.items())]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.cmpdata")
    parser.add_argument("report")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--commit", default="HEAD")
    args = parser.parse_args(argv)
    try:
        path = write(args.report, args.out, ROOT, args.commit)
    except DataError as error:
        print(f"error: cmpdata: {error}", file=sys.stderr)
        return 2
    print(f"cmpdata: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
