import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dldo_sizer import trim

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches"
DECKS = ("offset", "decide")
NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.8
OFFSET_STEPS = 9
OFFSET_SEARCHES = ["code 0", "full scale", "code c", "code c-1", "code c+1", "code 0 again", "corner raw",
                   "corner trimmed", "corner full scale"]
SEARCH_SPAN = 0.1
SEARCH_FULL = 4096
CORNER_STEP_RATIO = 1.5
DRIFT_UNITS = 1
STIFF_COLUMNS = ["time", "v(clk)", "v(up)", "v(upb)", "v(vref)", "v(vfb)", "i(vsup)"]
DECISIONS = 4
TRIED_STEPS = (2, 3, 4)


class BenchError(Exception):
    pass


@dataclass
class Search:
    code: int
    temp: float
    vdd: float
    lo: int
    hi: int
    undecided: int

    @property
    def threshold(self):
        return (self.lo + self.hi) / 2

    @property
    def converged(self):
        return self.hi - self.lo == 1

    @property
    def least(self):
        """Smallest threshold magnitude that the interval can still hold."""
        if self.lo + 0.5 > 0:
            return self.lo + 0.5
        if self.hi - 0.5 < 0:
            return 0.5 - self.hi
        return 0.0


@dataclass
class OffsetRun:
    corner_temp: float
    corner_vdd: float
    span: float
    full: int
    bits: int
    full_code: int
    searches: list
    code: int
    best: int

    @property
    def unit_mv(self):
        return self.span / self.full * 1e3


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {word} is not a finite number")
    return value


def integer(word, what):
    value = number(word, what)
    if value != round(value):
        raise BenchError(f"{what}: {word} is not an integer")
    return int(round(value))


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; the deck did not write it")
    return path.read_text()


def full_scale_code(th0, full_code):
    return -full_code if th0 < 0 else full_code


def trim_gain(th0, th_full, full_code):
    return (th0 - th_full) / full_scale_code(th0, full_code)


def trim_code(th0, th_full, full_code):
    gain = trim_gain(th0, th_full, full_code)
    if not gain > 0:
        raise BenchError(f"the full-scale code moves the threshold the wrong way ({th0:g} to {th_full:g})")
    magnitude = min(full_code, math.floor(abs(th0) / gain + 0.5))
    return -magnitude if th0 < 0 else magnitude


def clamp_code(code, full_code):
    return max(-full_code, min(full_code, code))


def neighbour_codes(code, full_code):
    return [clamp_code(code + step, full_code) for step in (0, -1, 1)]


def best_code(tried):
    if not tried:
        raise BenchError("no trim code was tried")
    return min(tried, key=lambda pair: (abs(pair[1]), pair[0]))[0]


def ruled_out(search, best, threshold):
    """True when a neighbour left unfinished cannot beat the best code, ties going to the lower code."""
    return search.least > abs(threshold) or (search.least == abs(threshold) and search.code > best)


def beyond_range(code, threshold, gain, full_code):
    return abs(code) == full_code and threshold * code / full_code > gain / 2


def parse_offset(text):
    corner, span, sizes, searches, codes, bests = None, None, None, [], [], []
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"offset.dat line {number_}"
        shapes = {"corner": 3, "range": 3, "trim": 3, "search": 8, "code": 2, "best": 2}
        if words[0] not in shapes or len(words) != shapes[words[0]]:
            raise BenchError(f"{where} is garbled: '{line.strip()}'")
        if words[0] == "corner":
            corner = (number(words[1], where), number(words[2], where))
        elif words[0] == "range":
            span = (number(words[1], where), integer(words[2], where))
        elif words[0] == "trim":
            sizes = (integer(words[1], where), integer(words[2], where))
            if sizes[0] < 1 or sizes[1] != trim.full_code(sizes[0]):
                raise BenchError(f"{where}: {sizes[0]} bits and full code {sizes[1]} do not agree")
        elif words[0] == "search":
            step = integer(words[1], where)
            if step != len(searches):
                raise BenchError(f"{where}: search {step} found where search {len(searches)} was due")
            searches.append(Search(integer(words[2], where), number(words[3], where), number(words[4], where),
                                   integer(words[5], where), integer(words[6], where), integer(words[7], where)))
        elif words[0] == "code":
            codes.append(integer(words[1], where))
        else:
            bests.append(integer(words[1], where))
    if corner is None or span is None or sizes is None:
        raise BenchError("offset.dat lacks its corner, range or trim line")
    if len(searches) != OFFSET_STEPS or len(codes) != 1 or len(bests) != 1:
        raise BenchError(f"offset.dat holds {len(searches)} searches, {len(codes)} code and {len(bests)} best lines, "
                         f"not {OFFSET_STEPS}, 1 and 1")
    return OffsetRun(corner[0], corner[1], span[0], span[1], *sizes, searches, codes[0], bests[0])


def check_search(search, full, label):
    if search.undecided:
        raise BenchError(f"{label}: {search.undecided} decisions were still undecided at the end of the window")
    if search.lo <= -full or search.hi >= full:
        raise BenchError(f"{label}: the threshold lies at the edge of the search range")
    if search.hi - search.lo != 1:
        raise BenchError(f"{label}: the search did not converge (interval {search.lo} to {search.hi})")


def check_unfinished(search, full, label):
    if search.undecided:
        raise BenchError(f"{label}: {search.undecided} decisions were still undecided at the end of the window")
    if not -full <= search.lo < search.hi <= full:
        raise BenchError(f"{label}: {search.lo} to {search.hi} is not an interval of the search range")


def check_conditions(search, temp, vdd, label):
    if abs(search.temp - temp) > 0.01 or abs(search.vdd - vdd) > 1e-3:
        raise BenchError(f"{label} ran at {search.temp:g} C and {search.vdd:g} V, not {temp:g} C and {vdd:g} V")


def offset_figures(run, design, corner_temp=None, corner_vdd=None):
    if run.bits != design["trim_bits"]:
        raise BenchError(f"the deck was written for {run.bits} trim bits and the design file holds "
                         f"{design['trim_bits']}, so the deck is stale")
    full_code = run.full_code
    names = OFFSET_SEARCHES
    for step, (search, label) in enumerate(zip(run.searches, names)):
        if step in TRIED_STEPS and not search.converged:
            check_unfinished(search, run.full, f"search '{label}'")
        else:
            check_search(search, run.full, f"search '{label}'")
    corner_temp = run.corner_temp if corner_temp is None else corner_temp
    corner_vdd = run.corner_vdd if corner_vdd is None else corner_vdd
    if abs(run.corner_temp - corner_temp) > 0.01 or abs(run.corner_vdd - corner_vdd) > 1e-3:
        raise BenchError(f"the deck read {run.corner_temp:g} C and {run.corner_vdd:g} V, the corner is {corner_temp:g} C and {corner_vdd:g} V")
    for search, label in zip(run.searches[:6], names):
        check_conditions(search, NOMINAL_TEMP, NOMINAL_VDD, f"search '{label}'")
    for search, label in zip(run.searches[6:], names[6:]):
        check_conditions(search, corner_temp, corner_vdd, f"search '{label}'")

    zero, full, *tried, again, raw, trimmed, corner_full = run.searches
    scale = full_scale_code(zero.threshold, full_code)
    if zero.code != 0 or full.code != scale:
        raise BenchError(f"the deck measured codes {zero.code} and {full.code} where 0 and {scale} were due")
    code = trim_code(zero.threshold, full.threshold, full_code)
    if code != run.code:
        raise BenchError(f"the deck computed trim code {run.code}, the thresholds give {code}")
    if [search.code for search in tried] != neighbour_codes(code, full_code):
        raise BenchError(f"the deck tried codes {[search.code for search in tried]}, not {neighbour_codes(code, full_code)}")
    best = best_code([(search.code, search.threshold) for search in tried if search.converged])
    if best != run.best:
        raise BenchError(f"the deck kept trim code {run.best}, the thresholds give {best}")
    nominal = next(search.threshold for search in tried if search.converged and search.code == best)
    for search, label in zip(tried, names[2:]):
        if not search.converged and not ruled_out(search, best, nominal):
            raise BenchError(f"search '{label}' stopped at {search.lo} to {search.hi}, where it could still "
                             f"beat code {best} at {nominal * run.unit_mv:.3f} mV")
    if (again.code, raw.code, trimmed.code, corner_full.code) != (0, 0, best, scale):
        raise BenchError(f"the deck measured codes {again.code}, {raw.code}, {trimmed.code} and {corner_full.code} "
                         f"where 0, 0, {best} and {scale} were due")
    if abs(again.threshold - zero.threshold) > DRIFT_UNITS:
        raise BenchError(f"the mismatch changed across alterparam: code 0 threshold {zero.threshold * run.unit_mv:.3f} mV "
                         f"before, {again.threshold * run.unit_mv:.3f} mV after")
    gain = trim_gain(zero.threshold, full.threshold, full_code)
    if beyond_range(best, nominal, gain, full_code):
        raise BenchError(f"the offset lies beyond the trim range: {nominal * run.unit_mv:.3f} mV left at code {best}")
    unit = run.unit_mv
    range_nominal = (zero.threshold - full.threshold) * unit * math.copysign(1, scale)
    range_corner = (raw.threshold - corner_full.threshold) * unit * math.copysign(1, scale)
    return {
        "raw_mv": raw.threshold * unit,
        "residual_mv": abs(trimmed.threshold) * unit,
        "code": best,
        "code_computed": code,
        "residual_nominal_mv": abs(nominal) * unit,
        "offset_nominal_mv": zero.threshold * unit,
        "trim_step_mv": gain * unit,
        "alterparam_drift_mv": (again.threshold - zero.threshold) * unit,
        "resolution_mv": unit,
        "range_nominal_mv": range_nominal,
        "range_mv": range_corner,
        "range_ratio": range_corner / range_nominal,
        "range_margin_mv": range_corner - design["trim_range_mv"],
    }


def parse_table(text, columns, name):
    lines = text.splitlines()
    if not lines or lines[0].split() != columns:
        raise BenchError(f"{name} has the columns {lines[0].split() if lines else []}, not {columns}")
    rows = []
    for number_, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(columns):
            raise BenchError(f"{name} line {number_} is garbled: '{line.strip()}'")
        rows.append([number(word, f"{name} line {number_}") for word in words])
    if len(rows) < 100:
        raise BenchError(f"{name} holds {len(rows)} rows, too few for a transient")
    if any(b[0] < a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError(f"{name}: time runs backwards")
    return {column: [row[k] for row in rows] for k, column in enumerate(columns)}


def crossings(time, values, level, rising):
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b) if a != b else time[k])
    return found


def value_at(time, values, when):
    for k in range(1, len(time)):
        if time[k] >= when:
            if time[k] == time[k - 1]:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (when - time[k - 1]) / (time[k] - time[k - 1])
    raise BenchError(f"no data at {when * 1e9:g} ns")


def average(time, values, start, stop):
    total = 0.0
    for k in range(1, len(time)):
        a, b = max(time[k - 1], start), min(time[k], stop)
        if b <= a:
            continue
        total += (b - a) * (value_at(time[k - 1:k + 1], values[k - 1:k + 1], a) + value_at(time[k - 1:k + 1], values[k - 1:k + 1], b)) / 2
    return total / (stop - start)


def edges(table, vdd):
    found = crossings(table["time"], table["v(clk)"], vdd / 2, True)
    if len(found) < DECISIONS + 2:
        raise BenchError(f"the transient holds {len(found)} rising clock edges, not {DECISIONS + 2}")
    return found[1:DECISIONS + 2]


def decisions(table, vdd, name):
    time, up, upb, vref = table["time"], table["v(up)"], table["v(upb)"], table["v(vref)"]
    marks = edges(table, vdd)
    middle = (max(vref) + min(vref)) / 2
    found = []
    for edge, following in zip(marks, marks[1:]):
        high = value_at(time, vref, edge) > middle
        before = value_at(time, up, edge) > vdd / 2
        after = value_at(time, up, following - 1e-12) > vdd / 2
        settled = value_at(time, upb, following - 1e-12) > vdd / 2
        if after != high or settled == after:
            raise BenchError(f"{name}: the decision at {edge * 1e9:.2f} ns is UP {'high' if after else 'low'}, "
                             f"not {'high' if high else 'low'}")
        if before == high:
            raise BenchError(f"{name}: the decision at {edge * 1e9:.2f} ns did not start from the opposite latch state")
        window = [k for k, t in enumerate(time) if edge <= t < following]
        moves = crossings([time[k] for k in window], [up[k] for k in window], vdd / 2, high)
        if not moves:
            raise BenchError(f"{name}: UP never crossed {vdd / 2:g} V after the edge at {edge * 1e9:.2f} ns")
        found.append((edge, following, high, moves[0] - edge))
    if {high for *_, high, _ in found} != {True, False}:
        raise BenchError(f"{name}: the decisions do not cover both directions")
    return found


def parse_decide(text):
    span, search, feed = None, None, None
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"decide.dat line {number_}"
        shapes = {"range": 3, "search": 6, "feed": 3}
        if words[0] not in shapes or len(words) != shapes[words[0]]:
            raise BenchError(f"{where} is garbled: '{line.strip()}'")
        if words[0] == "range":
            span = (number(words[1], where), integer(words[2], where))
        elif words[0] == "search":
            search = Search(0, number(words[1], where), number(words[2], where), integer(words[3], where),
                            integer(words[4], where), integer(words[5], where))
        else:
            feed = words[1:]
    if span is None or search is None or feed is None:
        raise BenchError("decide.dat lacks its range, search or feed line")
    return span, search


def decide_figures(dat, stiff, kick):
    (span, full), search = parse_decide(dat)
    check_search(search, full, "threshold search")
    vdd = search.vdd
    stiff = parse_table(stiff, STIFF_COLUMNS, "decide_stiff.dat")
    kick = parse_table(kick, STIFF_COLUMNS, "decide_kick.dat")
    timed = decisions(stiff, vdd, "decide_stiff.dat")
    rise = max(delay for *_, high, delay in timed if high)
    fall = max(delay for *_, high, delay in timed if not high)
    start, stop = timed[0][0], timed[-1][1]
    iq = -average(stiff["time"], stiff["i(vsup)"], start, stop)
    swings = []
    time, clk, vfb = kick["time"], kick["v(clk)"], kick["v(vfb)"]
    for edge, following, high, _ in decisions(kick, vdd, "decide_kick.dat"):
        quiet = max(k for k, t in enumerate(time) if t < edge and clk[k] < 0.01 * vdd)
        swing = max(abs(vfb[k] - vfb[quiet]) for k, t in enumerate(time) if edge <= t < following)
        swings.append((high, swing))
    return {
        "t_decide_ns": max(rise, fall) * 1e9,
        "t_up_ns": rise * 1e9,
        "t_down_ns": fall * 1e9,
        "iq_ua": iq * 1e6,
        "kickback_mv": max(swing for _, swing in swings) * 1e3,
        "kickback_up_mv": max(swing for high, swing in swings if high) * 1e3,
        "kickback_down_mv": max(swing for high, swing in swings if not high) * 1e3,
        "threshold_mv": search.threshold * span / full * 1e3,
    }


def corner_from_environment():
    temp, vdd = os.environ.get("SIGNOFF_TEMP"), os.environ.get("SIGNOFF_VDD")
    return (number(temp, "SIGNOFF_TEMP") if temp else None, number(vdd, "SIGNOFF_VDD") if vdd else None)


def load_design(path=None):
    try:
        return trim.load(path or trim.DESIGN)
    except trim.SizingError as error:
        raise BenchError(str(error)) from None


def run(bench, folder, design_path=None):
    folder = Path(folder)
    if bench == "offset":
        return offset_figures(parse_offset(read_text(folder / "offset.dat")), load_design(design_path),
                              *corner_from_environment())
    if bench == "decide":
        return decide_figures(read_text(folder / "decide.dat"), read_text(folder / "decide_stiff.dat"),
                              read_text(folder / "decide_kick.dat"))
    raise BenchError(f"unknown bench '{bench}', expected offset or decide")


# decks

def search_range(design):
    """Half-width and count of the offset search, widened in powers of two from 0.1 V so that the
    threshold at full scale stays inside at every corner."""
    needed = (CORNER_STEP_RATIO * trim.full_code(design["trim_bits"]) * design["trim_step_mv"] + design["trim_range_mv"]) * 1e-3
    span, full = SEARCH_SPAN, SEARCH_FULL
    while span < needed:
        span, full = 2 * span, 2 * full
    return span, full


def deck_fields(design, deck):
    bits = design["trim_bits"]
    nets = [f"tr{k}" for k in range(bits + 1)]
    if deck == "decide":
        return {"trim_nets": " ".join(nets), "trim_lines": "\n".join(f"v{k} {net} 0 0" for k, net in enumerate(nets))}
    lines = [f"v{k} tr{k} 0 {{vs*(floor(mag/{2 ** k}) - 2*floor(mag/{2 ** (k + 1)}))}}" for k in range(bits)]
    lines.append(f"v{bits} tr{bits} 0 {{vs*(code < 0)}}")
    alters = []
    for k in range(bits):
        alters += [f"    let level = vnow*(floor(mag/{2 ** k}) - 2*floor(mag/{2 ** (k + 1)}))", f"    alter v{k} dc=$&level"]
    alters += ["    let level = 0", "    if code < 0", "      let level = vnow", "    end", f"    alter v{bits} dc=$&level"]
    span, full = search_range(design)
    reach = round(design["trim_range_mv"] * 1e-3 / span * full)
    return {"trim_nets": " ".join(nets), "trim_lines": "\n".join(lines), "trim_bits": str(bits),
            "full_code": str(trim.full_code(bits)), "search_span": f"{span:g}", "search_full": str(full),
            "trim_reach": str(reach), "trim_alters": "\n".join(alters)}


def fill(template, fields, origin):
    lines = template.splitlines()
    if len(lines) < 2 or not lines[0].startswith("*") or not lines[1].startswith("* template"):
        raise BenchError("a deck template starts with its title line and a '* template' line")
    text = "\n".join([lines[0], f"* {origin}", *lines[2:]]) + "\n"
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    left = sorted(set(re.findall(r"@\w+@", text)))
    if left:
        raise BenchError(f"no value for {', '.join(left)}")
    return text


def write_decks(design_path, out, templates=TEMPLATES):
    design = load_design(design_path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for deck in DECKS:
        template = Path(templates) / f"{deck}.sp"
        origin = f"written by python3 -m dldo_sizer.cmpbench decks from {shown(template)} and {shown(design_path)}"
        try:
            text = fill(read_text(template), deck_fields(design, deck), origin)
        except BenchError as error:
            raise BenchError(f"{template}: {error}") from None
        (out / f"{deck}.sp").write_text(text)
        paths.append(out / f"{deck}.sp")
    return paths


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def decks_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.cmpbench decks")
    parser.add_argument("--sizes", default=str(trim.DESIGN))
    parser.add_argument("--out", default=str(ROOT / "build" / "benches"))
    args = parser.parse_args(argv)
    try:
        paths = write_decks(args.sizes, args.out)
    except BenchError as error:
        print(f"error: cmpbench decks: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"cmpbench: wrote {path}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "decks":
        return decks_main(argv[1:])
    if not argv or len(argv) > 2:
        print("usage: python3 -m dldo_sizer.cmpbench offset|decide [folder] | decks [--sizes FILE] [--out FOLDER]",
              file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("no folder given and SIGNOFF_DIR is not set")
        figures = run(argv[0], folder)
    except BenchError as error:
        print(f"error: cmpbench {argv[0]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
