import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .numbers import UsageError, number

VREF = 0.8
TRANSIENT_RUN = 4
UNDECIDED_BAND = 0.1
PERIODS = 32
POINTS_PER_PERIOD = 10
MINIMUM_POINTS = 2
CODE_TOLERANCE = 0.05

# Supply readings are multiplied by the sign to give the current that each supply delivers. Under
# "ngspice" a voltage source reads negative while it delivers, as ngspice reports i(vin) and i(vdd).
# Under "delivered" the caller has already made them positive. In both the load current is positive
# while it is drawn from VOUT, which is what ngspice reports for a current source or an ammeter
# placed from VOUT to ground.
CONVENTIONS = {"ngspice": -1.0, "delivered": 1.0}


class DecisionError(Exception):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = dict(figures or {})


class TransientError(DecisionError):
    """The window has not reached the limit cycle, so it gives no steady-state figure at all."""


# decision sequence

def checked_decisions(decisions):
    try:
        values = list(decisions)
    except TypeError:
        raise DecisionError(f"the decisions are not a sequence: {decisions!r}") from None
    if not values:
        raise DecisionError("the decision sequence is empty")
    for k, value in enumerate(values):
        if isinstance(value, (bool, np.bool_)) or value not in (1, -1):
            raise DecisionError(f"decision {k} is {value!r}, not +1 or -1")
    return [int(value) for value in values]


def run_lengths(decisions):
    values = checked_decisions(decisions)
    lengths = [1]
    for previous, value in zip(values, values[1:]):
        if value == previous:
            lengths[-1] += 1
        else:
            lengths.append(1)
    return lengths


def regulated(decisions):
    return int(len(run_lengths(decisions)) > 1)


def mode(decisions):
    values = checked_decisions(decisions)
    lengths = run_lengths(values)
    if len(lengths) == 1:
        state = "high" if values[0] > 0 else "low"
        raise DecisionError(f"UP stays {state} for all {len(values)} decisions, so the loop does not regulate "
                            f"(regulated = 0)")
    if lengths[0] > TRANSIENT_RUN:
        raise TransientError(f"the window opens with a run of {lengths[0]} equal decisions, more than "
                            f"{TRANSIENT_RUN}, so the loop is still slewing from its preset")

    complete = lengths[1:-1]
    if len(complete) < 2:
        raise DecisionError(f"the window holds {len(complete)} complete runs of equal decisions, and a mode "
                            f"needs at least 2 (run lengths {' '.join(map(str, lengths))})")
    if len(set(complete)) > 1:
        raise DecisionError(f"the complete runs have mixed lengths {' '.join(map(str, complete))}, "
                            f"which is no single mode")

    # The closing run is incomplete and may be shorter than the mode. A longer one means the
    # loop left the limit cycle inside the window, so the window does not hold a mode.
    found = complete[0]
    if lengths[-1] > found:
        raise TransientError(f"the window closes with a run of {lengths[-1]} equal decisions, longer than "
                            f"the mode {found} of its complete runs")
    return found


# waveforms

def finite_number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise DecisionError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise DecisionError(f"{name} is not a finite number: {value}")
    return value


def array(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise DecisionError(f"{name} holds values that are not numbers") from None
    if values.ndim != 1:
        raise DecisionError(f"{name} is not a one-dimensional sequence")
    return values


def waveform(time, values, name):
    time, values = array(time, "time"), array(values, name)
    if len(time) != len(values):
        raise DecisionError(f"time holds {len(time)} points and {name} holds {len(values)}")
    if len(time) < MINIMUM_POINTS:
        raise DecisionError(f"{name} holds {len(time)} points, fewer than {MINIMUM_POINTS}")
    bad = np.flatnonzero(~np.isfinite(time))
    if bad.size:
        raise DecisionError(f"time point {bad[0]} is {time[bad[0]]}")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise DecisionError(f"{name} is {values[bad[0]]} at {time[bad[0]]:.6g} s")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        k = backwards[0]
        raise DecisionError(f"time runs backwards from {time[k]:.6g} s to {time[k + 1]:.6g} s")
    return time, values


def window(time, values, start, stop, name):
    time, values = waveform(time, values, name)
    start, stop = finite_number(start, "the window start"), finite_number(stop, "the window stop")
    if not start < stop:
        raise DecisionError(f"the window starts at {start:.6g} s and stops at {stop:.6g} s, not after it")
    if start < time[0] or stop > time[-1]:
        raise DecisionError(f"the window {start:.6g} s to {stop:.6g} s lies outside the data "
                            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise DecisionError(f"the window {start:.6g} s to {stop:.6g} s holds {np.count_nonzero(inside)} "
                            f"points of {name}, fewer than {MINIMUM_POINTS}")
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def average(time, values, start, stop, name="the waveform"):
    t, v = window(time, values, start, stop, name)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1])) / 2 / (t[-1] - t[0]))


def ripple_mv(time, vout, start, stop):
    _, v = window(time, vout, start, stop, "VOUT")
    return float(v.max() - v.min()) * 1e3


def dc_error_mv(time, vout, start, stop, vref=VREF):
    vref = finite_number(vref, "VREF")
    return (average(time, vout, start, stop, "VOUT") - vref) * 1e3


def iq_ua(time, vin_current, vdd_current, load_current, start, stop, convention="ngspice", added=0.0):
    if convention not in CONVENTIONS:
        raise DecisionError(f"unknown sign convention '{convention}', expected {' or '.join(CONVENTIONS)}")
    added = finite_number(added, "the added current")
    if added < 0:
        raise DecisionError(f"the added current is {added:.6g} A, below zero")
    time, vin_current = waveform(time, vin_current, "I(VIN)")
    _, vdd_current = waveform(time, vdd_current, "I(VDD)")
    if np.ndim(load_current) == 0:
        load_current = np.full(len(time), finite_number(load_current, "I(load)"))
    _, load_current = waveform(time, load_current, "I(load)")

    sign = CONVENTIONS[convention]
    total = sign * (vin_current + vdd_current) - load_current
    value = (average(time, total, start, stop, "IQ") + added) * 1e6
    if value < 0:
        raise DecisionError(f"IQ comes out at {value:.6g} uA, below zero, so the currents do not follow the "
                            f"'{convention}' sign convention")
    return value


# decisions from a waveform

def rising_edges(time, clock, vdd):
    time, clock = waveform(time, clock, "CLK")
    level = finite_number(vdd, "VDD") / 2
    before, after = clock[:-1] - level, clock[1:] - level
    k = np.flatnonzero((before < 0) & (after >= 0))
    return time[k] + (time[k + 1] - time[k]) * before[k] / (before[k] - after[k])


def sample_decisions(time, up, instants, vdd):
    time, up = waveform(time, up, "UP")
    vdd = finite_number(vdd, "VDD")
    if vdd <= 0:
        raise DecisionError(f"VDD is {vdd:g} V, not above zero")
    instants = array(instants, "the sampling instants")
    if not instants.size:
        raise DecisionError("no sampling instants were given")
    if not np.all(np.isfinite(instants)):
        raise DecisionError("the sampling instants hold a value that is not finite")
    if np.any(np.diff(instants) <= 0):
        raise DecisionError("the sampling instants do not increase")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise DecisionError(f"the sampling instants {instants[0]:.6g} s to {instants[-1]:.6g} s lie outside "
                            f"the data ({time[0]:.6g} s to {time[-1]:.6g} s)")

    found = []
    for instant, value in zip(instants, np.interp(instants, time, up)):
        if abs(value - vdd / 2) <= UNDECIDED_BAND * vdd:
            raise DecisionError(f"UP is {value:.4g} V at {instant * 1e9:.3f} ns, within "
                                f"{UNDECIDED_BAND * 100:g} % of VDD of VDD/2, so the decision is undecided")
        found.append(1 if value > vdd / 2 else -1)
    return found


# ngspice wrdata files

def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise DecisionError(f"{path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise DecisionError(f"{path} is not a text file") from None
    # wrdata ends every row with a newline, so a file cut inside its last number shows here
    if text and not text.endswith("\n"):
        raise DecisionError(f"{path} ends inside a line, so it was cut short")
    lines = text.splitlines()
    numbered = [(k, line.split()) for k, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise DecisionError(f"{path} is empty")

    (_, header), rows = numbered[0], numbered[1:]
    header = [name.lower() for name in header]
    if header[0] != "time":
        raise DecisionError(f"{path} does not begin with column names from time on; write it with "
                            f"'set wr_vecnames'")
    paired = header.count("time") > 1
    if paired and (len(header) % 2 or any(name != "time" for name in header[0::2])):
        raise DecisionError(f"{path} repeats the time column out of the pairs that wrdata writes")
    names = header[1::2] if paired else header[1:]
    if len(set(names)) != len(names) or "time" in names:
        raise DecisionError(f"{path} names a column twice")

    table = []
    for k, words in rows:
        if len(words) != len(header):
            raise DecisionError(f"{path.name} line {k} is garbled: {len(words)} columns, not {len(header)}")
        try:
            table.append([float(word) for word in words])
        except ValueError:
            raise DecisionError(f"{path.name} line {k} is garbled: '{' '.join(words)}'") from None
        if not all(math.isfinite(value) for value in table[-1]):
            raise DecisionError(f"{path.name} line {k} holds a value that is not finite: '{' '.join(words)}'")
    if len(table) < MINIMUM_POINTS:
        raise DecisionError(f"{path} holds {len(table)} rows of data, fewer than {MINIMUM_POINTS}")

    data = np.array(table).T
    time = data[0]
    if paired:
        for column in data[2::2]:
            if not np.array_equal(column, time):
                raise DecisionError(f"{path} holds time columns that differ")
        values = data[1::2]
    else:
        values = data[1:]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise DecisionError(f"{path.name}: time runs backwards at line {rows[backwards[0] + 1][0]}")
    return {"time": time} | dict(zip(names, values))


def column(table, name):
    key = name.lower()
    if key not in table:
        raise DecisionError(f"the data have no column '{name}', only {', '.join(table)}")
    return table[key]


# loop bench figures

def measure(table, start, stop, vdd, vref=VREF, delay=None, periods=PERIODS, clock="v(clk)", up="v(up)",
            vout="v(vout)", vin_current="i(vin)", vdd_current="i(vdd)", load_current="i(vload)",
            convention="ngspice", added=0.0, code=None, total=None):
    time = column(table, "time")
    window(time, column(table, vout), start, stop, "VOUT")
    edges = rising_edges(time, column(table, clock), vdd)
    edges = edges[(edges >= start) & (edges < stop)]
    if periods is not None and len(edges) != periods:
        raise DecisionError(f"the window {start:.6g} s to {stop:.6g} s holds {len(edges)} rising CLK edges, "
                            f"not {periods}")
    if len(edges) < 2:
        raise DecisionError(f"the window holds {len(edges)} rising CLK edges, too few to give a period")

    # A coarse transient steps over the ripple's peaks, so it fails rather than read low.
    points = np.count_nonzero((time >= start) & (time <= stop))
    if points < POINTS_PER_PERIOD * len(edges):
        raise DecisionError(f"the window holds {points} time points for {len(edges)} clock periods, fewer than "
                            f"{POINTS_PER_PERIOD} a period")

    period = float(np.median(np.diff(edges)))
    delay = period / 4 if delay is None else finite_number(delay, "the sampling delay")
    if not 0 < delay < period:
        raise DecisionError(f"the sampling delay {delay:.6g} s lies outside the clock period "
                            f"{period:.6g} s")

    decisions = sample_decisions(time, column(table, up), edges + delay, vdd)
    if isinstance(load_current, str):
        load_current = column(table, load_current)
    signed_error = dc_error_mv(time, column(table, vout), start, stop, vref)
    inside = 1
    if code is not None:
        codes = code_at(time, column(table, code), edges + delay, total)
        inside = int(codes.min() > 0 and codes.max() < total)
    figures = {
        "decisions": len(decisions),
        "regulated": regulated(decisions) * inside,
        "ripple_mv": ripple_mv(time, column(table, vout), start, stop),
        "dc_error_mv": abs(signed_error),
        "dc_error_signed_mv": signed_error,
        "iq_ua": iq_ua(time, column(table, vin_current), column(table, vdd_current), load_current, start, stop,
                       convention, added),
    }
    try:
        figures["mode"] = mode(decisions)
    except DecisionError as error:
        raise type(error)(str(error), figures) from None
    return figures


def code_at(time, code, instants, total):
    """The register's code at each sampling instant, a whole number from 0 to total."""
    if isinstance(total, bool) or not isinstance(total, (int, np.integer)) or total < 1:
        raise DecisionError(f"the register's total is {total!r}, not a whole number of at least 1")
    time, code = waveform(time, code, "the code")
    values = np.interp(instants, time, code)
    nearest = np.round(values)
    far = np.flatnonzero(np.abs(values - nearest) > CODE_TOLERANCE)
    if far.size:
        k = far[0]
        raise DecisionError(f"the code is {values[k]:.3f} at {instants[k] * 1e9:.3f} ns, not a whole number, so "
                            f"a gate line has not settled")
    if nearest.min() < 0 or nearest.max() > total:
        raise DecisionError(f"the code runs from {nearest.min():g} to {nearest.max():g}, outside 0 to {total}")
    return nearest.astype(int)


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DecisionError(message)


def spice_number(text, name):
    try:
        return number(text, name)
    except UsageError as error:
        raise DecisionError(str(error)) from None


def build_parser():
    parser = Parser(prog="python3 -m dldo_sizer.decisions",
                    description="mode, ripple, DC error and IQ of a closed-loop window written by wrdata")
    parser.add_argument("file", help="wrdata file with column names (set wr_vecnames)")
    parser.add_argument("--start", required=True, help="window start in s")
    parser.add_argument("--stop", required=True, help="window stop in s")
    parser.add_argument("--vdd", help="logic supply in V, SIGNOFF_VDD when left out")
    parser.add_argument("--vref", default=str(VREF), help="reference in V")
    parser.add_argument("--delay", help="sampling delay after the rising CLK edge in s, a quarter period when left out")
    parser.add_argument("--periods", default=str(PERIODS), help="clock periods the window must hold, 0 for any")
    parser.add_argument("--clock", default="v(clk)")
    parser.add_argument("--up", default="v(up)")
    parser.add_argument("--vout", default="v(vout)")
    parser.add_argument("--vin-current", default="i(vin)")
    parser.add_argument("--vdd-current", default="i(vdd)")
    parser.add_argument("--load-current", default="i(vload)", help="column name, or a constant current in A")
    parser.add_argument("--convention", default="ngspice", choices=list(CONVENTIONS))
    parser.add_argument("--added-current", default="0", help="current added to IQ in A (idle groups)")
    return parser


def run(argv):
    args = build_parser().parse_args(argv)
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise DecisionError("no --vdd given and SIGNOFF_VDD is not set")
    periods = args.periods.strip()
    if not periods.isdigit():
        raise DecisionError(f"--periods must be a whole number, got {args.periods!r}")
    load = args.load_current
    if load[:1].isdigit() or load[:1] in "+-.":
        load = spice_number(load, "load-current")

    table = read_wrdata(args.file)
    return measure(table, spice_number(args.start, "start"), spice_number(args.stop, "stop"),
                   spice_number(vdd, "vdd"), vref=spice_number(args.vref, "vref"),
                   delay=None if args.delay is None else spice_number(args.delay, "delay"),
                   periods=int(periods) or None, clock=args.clock, up=args.up, vout=args.vout,
                   vin_current=args.vin_current, vdd_current=args.vdd_current, load_current=load,
                   convention=args.convention, added=spice_number(args.added_current, "added-current"))


def print_figures(figures, out):
    for name, value in figures.items():
        out.write(f"{name} = {value:.6g}\n")


def main(argv=None, out=None, err=None):
    out, err = out or sys.stdout, err or sys.stderr
    try:
        print_figures(run(sys.argv[1:] if argv is None else argv), out)
    except DecisionError as error:
        print_figures(error.figures, out)
        err.write(f"error: decisions: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
