#!/usr/bin/env python3
import argparse
import lzma
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 100e-9
FIRST_EDGE = 50e-9
LEAD = 1e-9
MARGIN = 2e-9
SAMPLE = PERIOD / 4
READ = 32
VDD = 1.8
TOTAL = 648

PRESET = 0
REGULATE_EDGE = 2
CLEAN_EDGE = 35
SLEW_EDGE = 2
MIXED_RUNS = [1, 1, 2, 1, 1, 2]
REPLAY_PERIODS = 20
GARBLED_LINE = 3000
CODE_COLUMN = 4


def edge(index):
    return FIRST_EDGE + index * PERIOD


def line(values):
    return f" {values[0]:.9e} " + " ".join(f"{value: .9e}" for value in values[1:]) + " "


def read(path):
    lines = Path(path).read_text().splitlines()
    data = np.array([[float(word) for word in text.split()] for text in lines[1:]])
    for text, values in zip(lines[1:3], data):
        if line(values) != text:
            sys.exit(f"make_cases: {path} is not in the wrdata format this script writes back")
    return lines[0], lines[1:], data


def cut(data, start, stop):
    """Every row between start and stop, and one row beyond each end."""
    time = data[:, 0]
    first = max(np.searchsorted(time, start - MARGIN) - 1, 0)
    last = min(np.searchsorted(time, stop + MARGIN, side="right") + 1, len(time))
    return first, last


def window_rows(data, start_edge):
    first, last = cut(data, edge(start_edge) - LEAD, edge(start_edge + READ) - LEAD)
    return data[first:last]


def decision(data, index):
    return np.interp(edge(index) + SAMPLE, data[:, 0], data[:, 2]) > VDD / 2


def period_rows(data, index):
    time = data[:, 0]
    inside = (time >= edge(index) - LEAD) & (time < edge(index + 1) - LEAD)
    return data[inside]


def mixed(data):
    """Recorded periods placed one after another so that the decisions run U D UU D U DD."""
    ups = [k for k in range(CLEAN_EDGE, CLEAN_EDGE + READ) if decision(data, k)]
    downs = [k for k in range(CLEAN_EDGE, CLEAN_EDGE + READ) if not decision(data, k)]
    wanted, level = [], True
    while len(wanted) < READ + 1:
        for length in MIXED_RUNS:
            wanted += [level] * length
            level = not level
    wanted = wanted[:READ + 1]

    time = data[:, 0]
    start = edge(CLEAN_EDGE) - LEAD
    rows, used = [data[(time >= start - MARGIN) & (time < start)]], {True: 0, False: 0}
    for position, up in enumerate(wanted):
        pool = ups if up else downs
        source = pool[used[up] % len(pool)]
        used[up] += 1
        piece = period_rows(data, source).copy()
        piece[:, 0] += (position - (source - CLEAN_EDGE)) * PERIOD
        rows.append(piece)
    return np.concatenate(rows)


def replay(data):
    """The preset and the recorded code after it, then each period's decision and the code it leads to."""
    time, code = data[:, 0], data[:, CODE_COLUMN]
    preset_code = np.interp(edge(REGULATE_EDGE) - LEAD, time, code)
    rows = [f"{PRESET} {round(preset_code)}"]
    for period in range(1, REPLAY_PERIODS + 1):
        up = int(decision(data, period))
        after = np.interp(edge(period + REGULATE_EDGE) - LEAD, time, code)
        if abs(after - round(after)) > 0.05:
            sys.exit(f"make_cases: the code is {after:.3f} before edge {period + REGULATE_EDGE}, not a whole number")
        rows.append(f"{up} {round(after)}")
    return "\n".join(rows) + "\n"


def write(folder, name, header, rows, cut=False):
    # a file cut while it was written ends inside its last line
    text = header + "\n" + "\n".join(rows if isinstance(rows, list) else [line(values) for values in rows])
    text += "" if cut else "\n"
    with lzma.open(folder / name, "wt") as out:
        out.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop post cases cut from a recorded wrdata run")
    parser.add_argument("recording", help="wrdata file of the tt light-load run with no added capacitance")
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args(argv)
    folder = Path(args.out)
    header, lines, data = read(args.recording)

    first, last = cut(data, edge(CLEAN_EDGE) - LEAD, edge(CLEAN_EDGE + READ) - LEAD)
    clean = lines[first:last]
    write(folder, "clean.txt.xz", header, clean)

    stuck = data[first:last].copy()
    stuck[:, CODE_COLUMN] = TOTAL
    write(folder, "stuck.txt.xz", header, stuck)

    write(folder, "slew.txt.xz", header, window_rows(data, SLEW_EDGE))
    write(folder, "mixed.txt.xz", header, mixed(data))

    # a line cut inside its fifth column, and one cut inside its last number
    broken = clean[GARBLED_LINE]
    write(folder, "truncated.txt.xz", header, clean[:GARBLED_LINE] + [broken[:75]], cut=True)
    write(folder, "truncated_number.txt.xz", header, clean[:GARBLED_LINE] + [broken[:-5]], cut=True)

    vout = broken.split()[3]
    garbled = broken.replace(vout, vout[:5] + "O" + vout[6:])
    write(folder, "garbled.txt.xz", header, clean[:GARBLED_LINE] + [garbled] + clean[GARBLED_LINE + 1:])

    (folder / "replay_tt_light_none.txt").write_text(replay(data))
    return 0


if __name__ == "__main__":
    sys.exit(main())
