import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import status
from .sampled import Plant, Register
from .sweep import BISECTIONS, PER_STEP, sweep
from .units import CONDITIONS

FULL_LOAD = 2.2e-3
LOAD_RANGE = (0.1e-3, 2e-3)
FS = 10e6
VREF = 0.8
UNIT_LENGTH = 0.35
KICKBACK_CAP = 10e-12
MARGIN = 1e-3
RATIO_SHIFTS = (-0.03, 0.0, 0.03)
TAU_LIMIT = 0.075
GAP_LIMIT = 1e-4
GAP_SPAN = 0.1e-3


class StudyError(ValueError):
    pass


def pdk_file(*parts, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(pdk_root).joinpath("sky130A", *parts)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    return path


def _cap_parameter(corner, name, pdk_root=None):
    path = pdk_file("libs.tech", "combined", "continuous", f"parameters_cap_{corner}.spice", pdk_root=pdk_root)
    match = re.search(rf"{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                      path.read_text())
    if not match:
        raise StudyError(f"{path} has no {name} of the expected form")
    return float(match.group(1)) + float(match.group(2))


def mim_area_cap(corner="nom", pdk_root=None):
    return _cap_parameter(corner, "sw_cap_mim_ca", pdk_root)


def mim_width_delta_um(corner="nom", pdk_root=None):
    return _cap_parameter(corner, "sw_cap_mim_dw", pdk_root) * 1e6


def mim_cap_ratio(corner, pdk_root=None):
    return mim_area_cap(corner, pdk_root) / mim_area_cap("nom", pdk_root)


def mim_unit_cap(width_um, length_um, corner="nom"):
    delta = mim_width_delta_um(corner)
    return mim_area_cap(corner) * (width_um + delta) * (length_um + delta)


def register_leakage_per_bit(pdk_root=None, cells=("dfxtp_1", "mux2_1"), corner="ff_100C_1v95", vdd=1.95):
    path = pdk_file("libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{corner}.lib", pdk_root=pdk_root)
    text = path.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w+)"', text)
    if not unit or unit.group(1) not in ("nW", "uW", "pW"):
        raise StudyError(f"{path} has no leakage_power_unit this reader knows")
    scale = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6}[unit.group(1)]
    total = 0.0
    for cell in cells:
        start = text.find(f'cell ("sky130_fd_sc_hd__{cell}")')
        if start < 0:
            raise StudyError(f"{path} has no cell {cell}")
        match = re.compile(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)").search(text, start)
        if not match:
            raise StudyError(f"{path}: cell {cell} has no cell_leakage_power")
        total += float(match.group(1)) * scale / vdd
    return total


@dataclass
class Inputs:
    """Everything measured that a sizing or a study reads: unit table, comparator figures, VOUT capacitance."""
    table: object
    comparator: dict
    capacitance: dict
    ripple_limit: float = 40e-3
    dc_limit: float = 15e-3
    load_range: tuple = LOAD_RANGE

    def comparator_at(self, condition, figure):
        return self.comparator["corners"][condition.comparator][figure]

    def array_cap(self, condition):
        found = self.capacitance["conditions"].get(condition.key)
        if found is None:
            raise StudyError(f"the VOUT capacitance has no entry for {condition.process}, {condition.temp:g} C, "
                             f"VIN {condition.vin:.3f} V")
        return found[0]

    def cout_wiring(self, units):
        return self.capacitance["cout_wiring"] / self.capacitance["cout_units"] * units


@dataclass(frozen=True)
class Design:
    width_um: float
    register: Register
    beta: int
    cout_units: int
    mim_unit: float
    user_cap: float

    @property
    def coarse_width_um(self):
        return self.register.coarse_ratio * self.width_um


def capacitance(inputs, design, condition, user=False):
    mim = design.cout_units * design.mim_unit * mim_cap_ratio(condition.cap)
    return (mim + inputs.array_cap(condition) + inputs.cout_wiring(design.cout_units)
            + (design.user_cap if user else 0.0))


def budgets(inputs, design, condition):
    """DC-error and ripple budgets of the loop after the comparator's own share at this condition."""
    kick = inputs.comparator_at(condition, "kickback_mv") * 1e-3 * KICKBACK_CAP / capacitance(inputs, design, condition)
    dc = inputs.dc_limit - inputs.comparator_at(condition, "residual_mv") * 1e-3 - kick - MARGIN
    return dc, inputs.ripple_limit - kick, kick


def plant_at(inputs, design, condition, user=False, ratio_shift=0.0, beta=None):
    unit = inputs.table.fine(condition, design.width_um)
    error = (1 + inputs.table.coarse_error(condition)) * (1 + ratio_shift) - 1
    return Plant(design.register, design.beta if beta is None else beta, unit,
                 capacitance(inputs, design, condition, user), fs=FS, vin=condition.vin, vref=VREF,
                 delay=inputs.comparator_at(condition, "t_decide_ns") * 1e-9, coarse_error=error)


@dataclass
class Row:
    condition: str
    user: bool
    ratio_shift: float
    coverage: float
    regulated: bool
    ripple: float
    dc_error: float
    dc_budget: float
    ripple_budget: float
    widest_gap: float
    gaps_checked: bool
    tau_over_ts: float
    coarse_moves: bool
    worst_load: float

    def failing(self):
        if not self.regulated:
            return "load_range"
        if self.coverage < 1.0 and not (self.gaps_checked and self.widest_gap <= GAP_LIMIT):
            return "mode"
        if self.gaps_checked and self.widest_gap > GAP_LIMIT:
            return "mode"
        if self.ripple > self.ripple_budget:
            return "ripple"
        if abs(self.dc_error) > self.dc_budget:
            return "dc_error"
        return None


@dataclass
class Evaluation:
    rows: list = field(default_factory=list)

    @property
    def failing(self):
        for row in self.rows:
            row_name = row.failing()
            if row_name:
                return row_name, row
        return None

    @property
    def holds(self):
        return self.failing is None

    def worst(self, attribute):
        return max(self.rows, key=lambda row: abs(getattr(row, attribute)))

    def least_margin(self, kind):
        if kind == "dc_error":
            return min(self.rows, key=lambda row: row.dc_budget - abs(row.dc_error))
        return min(self.rows, key=lambda row: row.ripple_budget - row.ripple)


def evaluate(inputs, design, conditions=CONDITIONS, low=None, high=None, ratio_shifts=RATIO_SHIFTS,
             users=(False, True), gaps=True, stop=False, beta=None):
    low = inputs.load_range[0] if low is None else low
    high = inputs.load_range[1] if high is None else high
    evaluation = Evaluation()
    for condition in conditions:
        dc_budget, ripple_budget, _ = budgets(inputs, design, condition)
        for user in users:
            shifts = ratio_shifts if design.register.coarse_bits else (0.0,)
            for shift in shifts:
                # the light loads run with the coarse code at 0, so their gaps are the same at every ratio error
                plant = plant_at(inputs, design, condition, user, shift, beta)
                result = sweep(plant, low, high, gaps=gaps and shift == 0.0, gap_span=GAP_SPAN)
                errors = np.abs(result.result.dc_error)
                row = Row(condition.name, user, shift, result.coverage, bool(np.all(result.result.regulated)),
                          result.worst_ripple, result.worst_dc_error, dc_budget, ripple_budget,
                          result.widest_gap, gaps and shift == 0.0, float(plant.tau(low) * plant.fs),
                          bool(np.any(result.result.coarse_moves)), float(result.iload[int(np.argmax(errors))]))
                evaluation.rows.append(row)
                if stop and row.failing():
                    return evaluation
    return evaluation


# design window

WINDOW_WIDTHS = (0.9, 1.0, 1.1, 1.2)
WINDOW_CAP_SHARES = (0.0, 1.0, 1.5)


@dataclass
class Cell:
    width_um: float
    register: Register
    cout_units: int
    tau_over_ts: float
    ripple: float
    dc_error: float
    dc_margin: float
    widest_gap: float
    beta1_ripple: float
    beta1_mode1: float
    failing: str
    condition: str

    @property
    def holds(self):
        return self.failing == ""


def window_cell(inputs, sized, width, units, progress=None):
    from .sizing import register_for

    register = register_for(width, inputs.table, sized.spec)
    design = Design(width, register, sized.design.beta, units, sized.design.mim_unit, sized.design.user_cap)
    high = inputs.load_range[0] + GAP_SPAN
    # gaps are bisected with the user load only, where tau and so the gaps are largest
    evaluation = evaluate(inputs, design, high=high, ratio_shifts=(0.0,), users=(True,))
    evaluation.rows += evaluate(inputs, design, high=high, ratio_shifts=(0.0,), users=(False,), gaps=False).rows
    copy = evaluate(inputs, design, high=high, ratio_shifts=(0.0,), gaps=False, beta=1)
    failing = evaluation.failing
    margin = evaluation.least_margin("dc_error")
    if progress:
        progress(f"window: W {width:.2f} um, {units} MIM units")
    return Cell(width, register, units, max(row.tau_over_ts for row in evaluation.rows),
                evaluation.worst("ripple").ripple, abs(evaluation.worst("dc_error").dc_error),
                margin.dc_budget - abs(margin.dc_error), max(row.widest_gap for row in evaluation.rows),
                copy.worst("ripple").ripple, max(row.coverage for row in copy.rows), failing[0] if failing else "",
                failing[1].condition if failing else margin.condition)


def window(inputs, sized, widths=WINDOW_WIDTHS, shares=WINDOW_CAP_SHARES, progress=None):
    units = [int(round(sized.design.cout_units * share)) for share in shares]
    return [[window_cell(inputs, sized, width, count, progress) for count in units] for width in widths]


def write_report(inputs, sized, cells, doc, plots, command="dldo-sizer study"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    doc, plots = Path(doc), Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    design = sized.design

    # pass map
    figure, axis = plt.subplots(figsize=(6.5, 4))
    for row in cells:
        for cell in row:
            colour = "tab:green" if cell.holds else "tab:red"
            axis.scatter(cell.cout_units, cell.width_um, c=colour, marker="s", s=90)
            axis.annotate(f"{cell.dc_error * 1e3:.1f}", (cell.cout_units, cell.width_um), fontsize=6,
                          ha="center", va="center", color="white")
    axis.set_xlabel("MIM units of C_L")
    axis.set_ylabel("fine unit W (um)")
    axis.set_title("green: every row holds at 0.1 to 0.2 mA (number: worst DC error, mV)")
    figure.savefig(plots / "window.png", dpi=100, bbox_inches="tight")
    plt.close(figure)

    # ripple of both copies against the width at the sized capacitor
    column = [row[WINDOW_CAP_SHARES.index(1.0)] for row in cells]
    figure, axis = plt.subplots(figsize=(6.5, 3.5))
    axis.plot([c.width_um for c in column], [c.ripple * 1e3 for c in column], "o-", label="beta = 2")
    axis.plot([c.width_um for c in column], [c.beta1_ripple * 1e3 for c in column], "s--", label="beta = 1")
    axis.axhline(inputs.ripple_limit * 1e3, color="k", lw=0.8)
    axis.set_xlabel("fine unit W (um)")
    axis.set_ylabel("worst ripple (mV)")
    axis.set_title(f"{design.cout_units} MIM units, every condition, 0.1 to 0.2 mA")
    axis.legend()
    figure.savefig(plots / "ripple.png", dpi=100, bbox_inches="tight")
    plt.close(figure)

    register = design.register
    lines = [
        "# Design window of the SKY130 D-LDO",
        "",
        f"This file is generated by `{command}` (`dldo_sizer/study.py`) from the committed design inputs. "
        f"Edit the generator, not this file. The run that wrote it was made at commit {status.commit()}.",
        "",
        "The study runs the sampled-data model of `dldo_sizer/sampled.py` over dense load sweeps (20 points per "
        "fine step) at every corner of the specification and every crossing of the plan. The fine unit is a "
        "pfet_01v8_lvt of L = 0.35 um whose current against VOUT comes from `design/unit_current.txt`, the "
        "extracted punit and punit_coarse at every condition. The load is an ideal current sink. The capacitance "
        "on VOUT is the MIM at its corner, the array and the capacitor's wiring as `design/vout_cap.toml` gives "
        "them, and either no user load or the sized maximum. Each row's budget takes the comparator's figures at "
        "the corner of the condition's temperature from `design/comparator_measured.toml`: the DC-error budget is "
        f"the specification's {inputs.dc_limit * 1e3:g} mV less the frozen-trim residual, the kickback scaled "
        f"from 10 pF to the smallest capacitance and {MARGIN * 1e3:g} mV of margin, and the ripple budget is "
        f"{inputs.ripple_limit * 1e3:g} mV less the kickback.",
        "",
        "## Sized design",
        "",
        f"`dldo-sizer size` chose a fine unit of W = {design.width_um:.2f} um, N_F = {register.fine_bits}, "
        f"m = {register.coarse_ratio} and N_C = {register.coarse_bits} ({register.total} fine units in all), "
        f"{design.cout_units} MIM units and a user load of up to {design.user_cap * 1e12:.1f} pF. The whole load "
        "range was swept at every condition, with and without the user load, and with the coarse ratio error "
        "measured at that condition and 3 % either side of it. Gap edges were bisected from 0.1 to 0.2 mA, where "
        "tau is largest.",
        "",
        "| condition | tau / T_S | worst ripple (mV) | ripple budget (mV) | worst DC error (mV) | "
        "DC budget (mV) | widest gap (of a step) | coarse moves in the window |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for condition in CONDITIONS:
        rows = [row for row in sized.evaluation.rows if row.condition == condition.name]
        ripple = max(rows, key=lambda row: row.ripple)
        error = max(rows, key=lambda row: abs(row.dc_error))
        lines.append(f"| {condition.name} | {max(r.tau_over_ts for r in rows):.4f} | {ripple.ripple * 1e3:.2f} | "
                     f"{ripple.ripple_budget * 1e3:.2f} | {abs(error.dc_error) * 1e3:.2f} | "
                     f"{error.dc_budget * 1e3:.2f} | {max(r.widest_gap for r in rows):.1e} | "
                     f"{'yes' if any(r.coarse_moves for r in rows) else 'no'} |")
    lines += ["", f"A gap width of {1 / PER_STEP / 2 ** BISECTIONS:.1e} is the bound that the bisection leaves when no probe landed "
              "inside the gap, so every gap of the sized design is narrower than that.", "",
              "## Window", "",
              "The window varies the fine width and the MIM capacitor with the register that the sizing rules give "
              "at each width and the sized user load, and judges the light loads from 0.1 to 0.2 mA, where the "
              "step, tau and the gaps are largest. The limit of tau / T_S at "
              f"{TAU_LIMIT} is a sizing rule and no row, so a cell above it can hold every row here while its gaps "
              "grow.", "",
              "![window](study/window.png)", "",
              "| W (um) | N_F | m | N_C | MIM units | tau / T_S | worst ripple (mV) | worst DC error (mV) | "
              "least DC margin (mV) | widest gap | beta = 1 ripple (mV) | fails |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in cells:
        for cell in row:
            fails = f"{cell.failing} at {cell.condition}" if cell.failing else ""
            lines.append(f"| {cell.width_um:.2f} | {cell.register.fine_bits} | {cell.register.coarse_ratio} | "
                         f"{cell.register.coarse_bits} | {cell.cout_units} | {cell.tau_over_ts:.3f} | "
                         f"{cell.ripple * 1e3:.1f} | {cell.dc_error * 1e3:.2f} | {cell.dc_margin * 1e3:.2f} | "
                         f"{cell.widest_gap:.1e} | {cell.beta1_ripple * 1e3:.1f} | {fails} |")
    holding = [cell for row in cells for cell in row if cell.holds]
    beta1 = max((c.beta1_ripple for c in holding), default=float("nan"))
    beta1_mode1 = max((c.beta1_mode1 for c in holding), default=float("nan"))
    lines += ["", "## The beta = 1 copy", "",
              f"Where every row holds, the beta = 1 copy reaches at most {beta1 * 1e3:.1f} mV of ripple against the "
              f"specification's {inputs.ripple_limit * 1e3:g} mV, and at most {beta1_mode1:.1%} of its light loads run "
              "mode 1. Its ripple is that of the beta = 2 design because the output settles within each period, so "
              "it fails the mode row and not the ripple row.", "",
              "![ripple](study/ripple.png)", "",
              "## Register leakage", "",
              f"The Liberty leakage of sky130_fd_sc_hd at ff_100C_1v95 (dfxtp_1 and mux2_1) is "
              f"{register_leakage_per_bit() * 1e9:.1f} nA a bit, so the {register.fine_bits + register.coarse_bits} "
              f"bits of the sized register leak {sized.leakage * 1e6:.2f} uA. The transistor models give about a "
              "fifth of that."]
    doc.write_text("\n".join(lines) + "\n")
    return doc
