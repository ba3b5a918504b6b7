import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sampled import Plant
from .sweep import sweep

PROBE_DATA = Path(__file__).resolve().parent.parent / "tests" / "fixtures" / "unit_current_probe.txt"
UNIT_DATA = Path(__file__).resolve().parent.parent / "design" / "unit_current.txt"
UNIT_LENGTH = 0.35
FULL_LOAD = 2.2e-3
LOAD_RANGE = (0.1e-3, 2e-3)
FS = 10e6
VREF = 0.8
RIPPLE_LIMIT = 40e-3
DC_LIMIT = 15e-3
COMPARATOR_RESERVE = 3e-3
N_VALUES = tuple(range(200, 401, 20))
CL_VALUES = (5e-12, 7.5e-12, 10e-12, 12.5e-12, 15e-12, 20e-12, 25e-12, 30e-12, 40e-12)


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    temp: float
    vin: float
    cap: str


CONDITIONS = (
    Condition("tt", "tt", 27, 0.900, "nom"),
    Condition("slow_cold", "ss", -40, 0.882, "high"),
    Condition("fast_hot", "ff", 100, 0.918, "low"),
    Condition("weakest unit", "sf", -40, 0.882, "nom"),
    Condition("strongest unit ff", "ff", -40, 0.918, "nom"),
    Condition("strongest unit fs", "fs", -40, 0.918, "nom"),
    Condition("ff hot, VIN low", "ff", 100, 0.882, "nom"),
    Condition("fast, high C", "ff", 100, 0.918, "high"),
    Condition("slow, low C", "ss", -40, 0.882, "low"),
)


def read_unit_data(path=UNIT_DATA):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"unit data {path} is missing")
    table = {}
    header = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if header is None:
            header = fields
            if header[:5] != ["corner", "temp", "vin", "l_um", "ion_a_per_um"]:
                raise StudyError(f"{path}:{number}: unexpected header {line!r}")
            continue
        if len(fields) != len(header):
            raise StudyError(f"{path}:{number}: expected {len(header)} fields, got {line!r}")
        try:
            key = (fields[0], float(fields[1]), round(float(fields[2]), 4), round(float(fields[3]), 4))
            value = float(fields[4])
        except ValueError:
            raise StudyError(f"{path}:{number}: garbled line {line!r}") from None
        if not np.isfinite(value) or value <= 0:
            raise StudyError(f"{path}:{number}: unit current must be positive, got {fields[4]}")
        table[key] = value
    if not table:
        raise StudyError(f"{path} holds no unit data")
    return table


def unit_current_per_um(table, process, temp, vin, length=UNIT_LENGTH):
    vin, length = round(vin, 4), round(length, 4)
    temps = sorted({key[1] for key in table if key[0] == process and key[2] == vin and key[3] == length})
    if not temps:
        raise StudyError(f"unit data has no entry for {process}, VIN {vin} V, L {length} um")
    if temp in temps:
        return table[(process, float(temp), vin, length)]
    below = [t for t in temps if t < temp]
    above = [t for t in temps if t > temp]
    if not below or not above:
        raise StudyError(f"unit data for {process} covers {temps[0]} to {temps[-1]} C, not {temp} C")

    # linear in temperature between the nearest probe points
    t0, t1 = below[-1], above[0]
    i0, i1 = table[(process, t0, vin, length)], table[(process, t1, vin, length)]
    return i0 + (i1 - i0) * (temp - t0) / (t1 - t0)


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


def unit_width(table, n_units, conditions=CONDITIONS):
    weakest = min(unit_current_per_um(table, c.process, c.temp, c.vin) for c in conditions)
    return FULL_LOAD / (n_units * weakest)


def plant_at(table, condition, n_units, cl, beta=2, width=None, cap_ratios=None):
    width = unit_width(table, n_units) if width is None else width
    ratio = (cap_ratios or {}).get(condition.cap) or mim_cap_ratio(condition.cap)
    iunit = width * unit_current_per_um(table, condition.process, condition.temp, condition.vin)
    return Plant(n_units=n_units, beta=beta, iunit=iunit, cl=cl * ratio, fs=FS, vin=condition.vin, vref=VREF)


@dataclass
class Cell:
    n_units: int
    cl: float
    width: float
    coverage: float
    ripple: float
    dc_error: float
    beta1_ripple: float
    worst_condition: str

    def failing_row(self, ripple_limit=RIPPLE_LIMIT, dc_limit=DC_LIMIT - COMPARATOR_RESERVE):
        if self.coverage < 1.0:
            return "mode"
        if self.ripple > ripple_limit:
            return "ripple"
        if self.dc_error > dc_limit:
            return "dc_error"
        return None

    def holds_limits(self, ripple_limit=RIPPLE_LIMIT, dc_limit=DC_LIMIT - COMPARATOR_RESERVE):
        return self.failing_row(ripple_limit, dc_limit) is None

    @property
    def holds(self):
        return self.holds_limits()


def evaluate(table, n_units, cl, conditions=CONDITIONS, per_lsb=20, cap_ratios=None, width=None,
             low=LOAD_RANGE[0], high=LOAD_RANGE[1], beta1=True, ripple_limit=None, dc_limit=None):
    width = unit_width(table, n_units) if width is None else width
    coverage, ripple, dc_error, beta1_ripple = 1.0, 0.0, 0.0, 0.0
    worst = ""
    for condition in conditions:
        plant = plant_at(table, condition, n_units, cl, 2, width, cap_ratios)
        result = sweep(plant, low, high, per_lsb=per_lsb)
        if result.coverage < coverage or (result.coverage == coverage and result.worst_ripple > ripple):
            worst = condition.name
        coverage = min(coverage, result.coverage)
        ripple = max(ripple, result.worst_ripple)
        dc_error = max(dc_error, result.worst_dc_error)
        if beta1:
            copy = plant_at(table, condition, n_units, cl, 1, width, cap_ratios)
            beta1_ripple = max(beta1_ripple, sweep(copy, low, high, per_lsb=per_lsb).worst_ripple)

        # a sizing search only needs to know that a cell fails, not by how much everywhere
        if ripple_limit is not None and dc_limit is not None:
            partial = Cell(n_units, cl, width, coverage, ripple, dc_error, beta1_ripple, worst)
            if not partial.holds_limits(ripple_limit, dc_limit):
                return partial
    return Cell(n_units, cl, width, coverage, ripple, dc_error, beta1_ripple, worst)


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


def grid(table, n_values=N_VALUES, cl_values=CL_VALUES, conditions=CONDITIONS, per_lsb=20):
    caps = {name: mim_cap_ratio(name) for name in ("nom", "high", "low")}
    return [[evaluate(table, n, cl, conditions, per_lsb, caps) for cl in cl_values] for n in n_values]


def iq_estimate(n_units, beta=2, comparator=None):
    leakage = (n_units + beta) * register_leakage_per_bit()
    return leakage, leakage + (comparator or 0.0)


def write_report(cells, doc, plots, comparator_iq=None, command="dldo-sizer study"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    doc, plots = Path(doc), Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    n_values = [row[0].n_units for row in cells]
    cl_values = [cell.cl for cell in cells[0]]
    holding = [cell for row in cells for cell in row if cell.holds]

    # pass map
    figure, axis = plt.subplots(figsize=(6.5, 4))
    for row in cells:
        for cell in row:
            colour = "tab:green" if cell.holds else "tab:red"
            axis.scatter(cell.cl * 1e12, cell.n_units, c=colour, marker="s", s=60)
            axis.annotate(f"{cell.dc_error * 1e3:.0f}", (cell.cl * 1e12, cell.n_units), fontsize=6,
                          ha="center", va="center", color="white")
    axis.set_xlabel("C_L (pF)")
    axis.set_ylabel("N")
    axis.set_title("green: every row holds at every condition (number: worst DC error, mV)")
    figure.savefig(plots / "window.png", dpi=100, bbox_inches="tight")
    plt.close(figure)

    # ripple and beta = 1 ripple against N at the smallest capacitance
    figure, axis = plt.subplots(figsize=(6.5, 3.5))
    axis.plot(n_values, [row[0].ripple * 1e3 for row in cells], "o-", label="beta = 2")
    axis.plot(n_values, [row[0].beta1_ripple * 1e3 for row in cells], "s--", label="beta = 1")
    axis.axhline(RIPPLE_LIMIT * 1e3, color="k", lw=0.8)
    axis.set_xlabel("N")
    axis.set_ylabel("worst ripple (mV)")
    axis.set_title(f"C_L = {cl_values[0] * 1e12:g} pF, every condition, 0.1 to 2 mA")
    axis.legend()
    figure.savefig(plots / "ripple.png", dpi=100, bbox_inches="tight")
    plt.close(figure)

    lines = [
        "# Design window of the SKY130 D-LDO",
        "",
        f"This file is generated by `{command}` (`dldo_sizer/study.py`). Edit the generator, not this file.",
        "",
        "The study runs the sampled-data model over dense load sweeps (20 points per LSB step, 0.1 to 2 mA) "
        "for every pair of N and C_L below, at each corner of the specification and at each crossing of the plan. "
        "The unit is a pfet_01v8_lvt with L = 0.35 um. Its current per um comes from `design/unit_current.txt`, "
        "which the unit bench measures on the extracted punit at every condition below (the data is interpolated "
        "linearly in temperature only where a condition has no point of its own). The unit width is set so that "
        "N units of the weakest "
        f"condition carry {FULL_LOAD * 1e3:g} mA. The MIM capacitance of each condition scales with the PDK's "
        "cap_mim_m3_1 corner parameters. The comparator is ideal here, so the DC-error budget is the specification's "
        f"{DC_LIMIT * 1e3:g} mV less {COMPARATOR_RESERVE * 1e3:g} mV reserved for the comparator.",
        "",
        "## Conditions",
        "",
        "| condition | process | temperature | VIN | MIM capacitance |",
        "|---|---|---|---|---|",
    ]
    for c in CONDITIONS:
        lines.append(f"| {c.name} | {c.process} | {c.temp:g} C | {c.vin:.3f} V | {c.cap} |")
    lines += ["", "## Window", "",
              "A cell holds when every load of every condition runs mode 1 inside the code range, the worst ripple "
              f"is at most {RIPPLE_LIMIT * 1e3:g} mV and the worst DC error at most "
              f"{(DC_LIMIT - COMPARATOR_RESERVE) * 1e3:g} mV.", "",
              "![window](study/window.png)", "",
              "| N | unit W (um) | C_L (pF) | mode-1 coverage | worst ripple (mV) | worst DC error (mV) | "
              "beta = 1 ripple (mV) | limiting condition | holds |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in cells:
        for cell in row:
            lines.append(f"| {cell.n_units} | {cell.width:.3f} | {cell.cl * 1e12:g} | {cell.coverage * 100:.2f} % | "
                         f"{cell.ripple * 1e3:.1f} | {cell.dc_error * 1e3:.1f} | {cell.beta1_ripple * 1e3:.1f} | "
                         f"{cell.worst_condition} | {'yes' if cell.holds else 'no'} |")
    lines += [""]
    if holding:
        lines += ["Every row holds in these cells:", "", "| N | C_L (pF) | worst DC error (mV) |", "|---|---|---|"]
        for n in sorted({c.n_units for c in holding}):
            these = [c for c in holding if c.n_units == n]
            caps = ", ".join(f"{c.cl * 1e12:g}" for c in these)
            lines.append(f"| {n} | {caps} | {max(c.dc_error for c in these) * 1e3:.1f} |")
        missed = sorted({row[0].n_units for row in cells} - {c.n_units for c in holding})
        lines += ["", "No capacitance holds every row at N = " + ", ".join(map(str, missed)) + "."]
    else:
        lines.append("No cell of the grid holds every row.")
    beta1 = max((c.beta1_ripple for c in holding), default=float("nan"))
    lines += ["", "## The beta = 1 copy", "",
              f"Inside the window the beta = 1 copy reaches at most {beta1 * 1e3:.1f} mV of ripple, against the "
              f"specification's {RIPPLE_LIMIT * 1e3:g} mV. It cannot fail the ripple row there, because its ripple "
              "equals the beta = 2 ripple wherever tau is much shorter than T_S.", "",
              "![ripple](study/ripple.png)", "",
              "## Quiescent current", "",
              f"Register leakage is read from the sky130_fd_sc_hd Liberty at ff_100C_1v95 (dfxtp_1 and mux2_1, "
              f"{register_leakage_per_bit() * 1e9:.1f} nA a bit).", "",
              "| N | register leakage (uA) | with the comparator (uA) |", "|---|---|---|"]
    for n in n_values:
        leakage, total = iq_estimate(n, comparator=comparator_iq)
        lines.append(f"| {n} | {leakage * 1e6:.2f} | {total * 1e6:.2f} |")
    if comparator_iq:
        lines += ["", f"The comparator's {comparator_iq * 1e6:.2f} uA is its worst extracted current at fast_hot from "
                  "the comparator sign-off run. Clock gating, the clock spine and gate toggling are not estimated here."]
    doc.write_text("\n".join(lines) + "\n")
    return doc
