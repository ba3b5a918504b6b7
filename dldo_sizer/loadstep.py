import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import decisions, loopbench, loopdense, registerbench
from .loopbench import (BenchError, HEAVY, LIGHT, LOAD_EDGE_TIME, LOAD_OFFSET, PERIOD, READ, SETTLE, VREF,
                        WINDOW_LEAD, Point, Segment, edge)
from .sizing import SizingError

REGAIN_PERIODS = 16
SLEW_MARGIN = 1.25
COMPLIANCE_KNEE = 50e-3


@dataclass
class Schedule(Segment):
    """A segment whose points are the settled light load, the step up and the step down, and whose transient runs
    hold periods past the step down."""
    up_edge: int = 0
    down_edge: int = 0
    last_edge: int = 0

    @property
    def stop_edge(self):
        return self.last_edge

    @property
    def up_time(self):
        return edge(self.up_edge) + LOAD_OFFSET

    @property
    def down_time(self):
        return edge(self.down_edge) + LOAD_OFFSET


def hold_periods(light_code, heavy_code):
    """Periods at each load: the slew at one unit a period with a margin, the settling and the read window."""
    slew = abs(heavy_code - light_code)
    return int(math.ceil(SLEW_MARGIN * slew)) + SETTLE + READ


def schedule(model, cap, cuser, light=LIGHT, heavy=HEAVY):
    light_code, heavy_code = loopdense.model_codes(model, [light, heavy])
    preset, distance = loopbench.preset_for(model, light)
    first = loopbench.REGULATE_EDGE + distance + loopbench.SLEW_MARGIN + SETTLE
    hold = hold_periods(light_code, heavy_code)
    up_edge = first + READ
    down_edge = up_edge + hold
    # load_wave steps to a point SETTLE periods before its start edge
    points = [Point(light, first), Point(heavy, up_edge + SETTLE), Point(light, down_edge + SETTLE)]
    return Schedule(f"step_{cap}", cuser, preset, points, model,
                    up_edge=up_edge, down_edge=down_edge, last_edge=down_edge + hold)


# figures

def settled_mean(table, start, stop):
    return decisions.average(decisions.column(table, "time"), decisions.column(table, "v(vout)"), start, stop,
                             "VOUT")


def extreme(table, start, stop, lowest):
    time = decisions.column(table, "time")
    _, values = decisions.window(time, decisions.column(table, "v(vout)"), start, stop, "VOUT")
    return float(values.min() if lowest else values.max())


def droop_mv(table, mean, step, stop):
    """Settled mean before the step less the lowest VOUT from the step to stop."""
    return (mean - extreme(table, step, stop, lowest=True)) * 1e3


def overshoot_mv(table, mean, step, stop):
    """Highest VOUT from the step to stop less the settled mean before the step."""
    return (extreme(table, step, stop, lowest=False) - mean) * 1e3


def regained(table, vdd, step, stop, periods=REGAIN_PERIODS):
    """Rising CLK edge of the first decision of the first window of periods decisions after the step that all
    alternate, or None where no such window ends before stop."""
    time = decisions.column(table, "time")
    edges = decisions.rising_edges(time, decisions.column(table, "v(clk)"), vdd)
    edges = edges[(edges > step) & (edges + PERIOD / 4 < stop)]
    if len(edges) < periods:
        return None
    found = decisions.sample_decisions(time, decisions.column(table, "v(up)"), edges + PERIOD / 4, vdd)
    run = 1
    for k in range(1, len(found)):
        run = run + 1 if found[k] != found[k - 1] else 1
        if run >= periods:
            return float(edges[k - periods + 1])
    return None


def edge_fall(table, step, iload_step, capacitance, duration=LOAD_EDGE_TIME):
    """Measured VOUT fall across the load edge against the charge of a linear current ramp, I t / 2 over C. The
    units change neither code nor much current inside one nanosecond. Both in mV."""
    time = decisions.column(table, "time")
    vout = decisions.column(table, "v(vout)")
    decisions.window(time, vout, step, step + duration, "VOUT")
    ends = np.interp([step, step + duration], time, vout)
    return float(ends[0] - ends[1]) * 1e3, iload_step * duration / 2 / capacitance * 1e3


def with_compliance(deck, knee=COMPLIANCE_KNEE):
    """The loop deck with its ideal sink replaced by one whose current folds back near ground."""
    lines = deck.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith("iload vout 0 pwl(")]
    if len(found) != 1:
        raise BenchError(f"the loop deck holds {len(found)} load lines, not 1")
    wave = lines[found[0]][len("iload vout 0 "):]
    lines[found[0]:found[0] + 1] = [f"vset load_set 0 {wave}", f"bload vout 0 i=v(load_set)*tanh(v(vout)/{knee:g})"]
    return "\n".join(lines) + "\n"


def run_schedule(setup, segment):
    deck = loopbench.loop_deck(setup.sizes, setup.header, setup.netlist, segment, setup.image, setup.inputs,
                               setup.outputs, setup.code, setup.timing, setup.vdd, f"{segment.name}.txt")
    loopbench.run_ngspice(with_compliance(deck), setup.folder, segment.name)
    table = decisions.read_wrdata(setup.folder / f"{segment.name}.txt")
    return table, loopbench.first_reversal(table, setup.vdd, edge(loopbench.REGULATE_EDGE) - WINDOW_LEAD)


def figures_of(table, segment, vdd, total):
    """Droop, overshoot and the times to regain mode 1 of one transient."""
    light, heavy, _ = segment.points
    before_up = (edge(segment.up_edge - READ) - WINDOW_LEAD, edge(segment.up_edge) - WINDOW_LEAD)
    before_down = (edge(segment.down_edge - READ) - WINDOW_LEAD, edge(segment.down_edge) - WINDOW_LEAD)
    end = decisions.column(table, "time")[-1]

    found = {}
    for name, (start, stop), iload in (("light", before_up, light.iload), ("heavy", before_down, heavy.iload)):
        try:
            window = decisions.measure(table, start, stop, vdd, vref=VREF, periods=READ, vout="v(vout)",
                                       vin_current="i(vinput)", vdd_current="i(vlogic)", load_current=iload,
                                       code="v(code)", total=total)
            found[f"{name}_mode"] = window["mode"]
        except decisions.TransientError as error:
            raise BenchError(f"the {name} window {start * 1e6:.3f} to {stop * 1e6:.3f} us is not settled: "
                             f"{error}") from None
        except decisions.DecisionError as error:
            found[f"{name}_mode"] = 0
            found[f"{name}_note"] = str(error)
        found[f"{name}_mean_mv"] = settled_mean(table, start, stop) * 1e3

    found["droop_mv"] = droop_mv(table, found["light_mean_mv"] / 1e3, segment.up_time, segment.down_time)
    found["overshoot_mv"] = overshoot_mv(table, found["heavy_mean_mv"] / 1e3, segment.down_time, end)
    for name, step, stop in (("up", segment.up_time, segment.down_time), ("down", segment.down_time, end)):
        at = regained(table, vdd, step, stop)
        found[f"regain_{name}_us"] = None if at is None else (at - step) * 1e6
    found["edge_fall_mv"], found["edge_fall_hand_mv"] = edge_fall(table, segment.up_time, heavy.iload - light.iload,
                                                                  segment.model.c_total)
    return found


def run(folder, header, netlist, corner, vdd, cap="none", sizes=None, timing=None, inputs=None):
    setup = loopdense.prepare(folder, header, netlist, corner, vdd, sizes, timing)
    report = [f"trim code {setup.code}, threshold {setup.threshold * 1e3:+.2f} mV at 27 C"]
    cuser = setup.sizes["max_load_cap_pf"] * 1e-12 if cap == "max" else 0.0
    model = loopbench.replace(loopbench.plant(corner, setup.sizes, cuser, inputs), offset=setup.threshold)
    segment = schedule(model, cap, cuser)
    report.append(f"{segment.name}: preset {segment.preset}, up step at {segment.up_time * 1e6:.4f} us, down step at "
                  f"{segment.down_time * 1e6:.4f} us, stop at {edge(segment.last_edge) * 1e6:.4f} us, "
                  f"C {model.c_total * 1e12:.3f} pF")
    table, reversal = run_schedule(setup, segment)
    if not loopbench.settles_in_time(segment, reversal):
        raise BenchError(f"{segment.name}: the first reversal comes too late for the light window")
    found = figures_of(table, segment, vdd, setup.total)
    for name in ("light", "heavy"):
        if f"{name}_note" in found:
            report.append(f"{name} window: {found.pop(f'{name}_note')}")
    for name in ("up", "down"):
        value = found.pop(f"regain_{name}_us")
        found[f"regained_{name}"] = int(value is not None)
        if value is None:
            report.append(f"mode 1 not regained after the {name} step within the simulated time")
        else:
            found[f"regain_{name}_us"] = value
    found["trim_code"] = setup.code
    return found, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.loadstep",
                                     description="load step of the closed loop from 0.1 to 2 mA and back, run by signoff")
    parser.add_argument("--cap", default="none", choices=loopdense.CAPS, help="added capacitance")
    args = parser.parse_args(argv)
    found = registerbench.signoff_environment("loadstep")
    if found is None:
        return 2
    point = loopbench.signoff_point("loadstep", load=False)
    if point is None:
        return 2
    corner, vdd, _ = point
    try:
        figures, report = run(*found, corner, vdd, cap=args.cap)
    except (BenchError, registerbench.BenchError, decisions.DecisionError, SizingError, OSError) as error:
        print(f"error: loadstep: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
