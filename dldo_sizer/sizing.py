import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import capbench, study
from .numbers import UsageError, number
from .sampled import Register
from .units import CONDITIONS, UNIT_DATA, UnitDataError, check_conditions, read_unit_table

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dldo.limits.toml"
COMPARATOR_LIMITS = ROOT / "signoff" / "comparator.limits.toml"
COMPARATOR = ROOT / "design" / "comparator_measured.toml"
CAPACITANCE = capbench.OUTPUT
OUTPUT = ROOT / "design" / "dldo.toml"
BETA = 2
WIDTH_GRID_UM = 0.01
WIDTH_MIN_UM = 0.42
SETTLED_WIDTHS = 3
RATIO_MAX = 32

# The coarse unit's one n-tap sits below its diffusion, and the latch-up rule (LU.3) keeps all p-diffusion
# within 15 um of a tap, so the coarse device stays below 14 um.
COARSE_WIDTH_MAX_UM = 14.0
COUT_UNIT_UM = (10.0, 10.0)
USER_GRID = 0.1e-12
TRIM_SIGMAS = 4.0
TRIM_WIDTH_MIN_UM = 0.42
SETTLED_WIDTHS = 3
CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_FIGURES = ("residual_mv", "kickback_mv", "t_decide_ns", "iq_ua", "trim_step_mv", "range_ratio_min",
                  "range_ratio_max")


class SizingError(ValueError):
    pass


@dataclass
class Specification:
    iload_min: float
    iload_max: float
    ripple: float
    dc_error: float
    iq: float
    iq_register: float


def _toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"the {what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path.name}: not TOML: {error}") from None


def spec_limits(path=LIMITS):
    data = _toml(path, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", [])}
    for name in ("load_range", "ripple", "dc_error", "iq", "iq_register"):
        if name not in rows:
            raise SizingError(f"{Path(path).name} has no row {name}")
    loads = rows["load_range"].get("at", {}).get("iload")
    if not isinstance(loads, list) or len(loads) < 2:
        raise SizingError(f"{Path(path).name}: row load_range names no load range")
    try:
        values = [number(text, "iload") for text in loads]
    except UsageError as error:
        raise SizingError(f"{Path(path).name}: {error}") from None
    corners = {corner.get("name") for corner in data.get("corner", [])}
    for name in CORNERS:
        if name not in corners:
            raise SizingError(f"{Path(path).name} has no corner {name}")
    return Specification(min(values), max(values), rows["ripple"]["max"] * 1e-3, rows["dc_error"]["max"] * 1e-3,
                         rows["iq"]["max"] * 1e-6, rows["iq_register"]["max"] * 1e-6)


def _positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise SizingError(f"{where} must be a positive number, got {value!r}")
    return float(value)


def comparator_data(path=None, limits=COMPARATOR_LIMITS):
    path = Path(path or COMPARATOR)
    data = _toml(path, "comparator data")
    found = {"offset_sigma_mv": _positive(data.get("offset_sigma_mv"), f"{path.name}: offset_sigma_mv"),
             "trim_unit_w_um": _positive(data.get("trim_unit_w_um"), f"{path.name}: trim_unit_w_um"),
             "corners": {}}
    bits = data.get("trim_bits")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise SizingError(f"{path.name}: trim_bits must be a positive integer, got {bits!r}")
    found["trim_bits"] = bits
    for corner in CORNERS:
        table = data.get(corner)
        if not isinstance(table, dict):
            raise SizingError(f"{path.name} has no figures for the corner {corner}")
        found["corners"][corner] = {figure: _positive(table.get(figure), f"{path.name}: {corner}.{figure}")
                                    for figure in CORNER_FIGURES}
    rows = {row.get("name"): row for row in _toml(limits, "limits file").get("spec", [])}
    if "offset_residual" not in rows or "max" not in rows["offset_residual"]:
        raise SizingError(f"{Path(limits).name} has no row offset_residual with a max")
    found["residual_limit_mv"] = rows["offset_residual"]["max"]
    return found


def read_inputs(limits=LIMITS, comparator=None, unit_data=None, capacitance=None):
    spec = spec_limits(limits)
    try:
        table = check_conditions(read_unit_table(unit_data or UNIT_DATA))
    except UnitDataError as error:
        raise SizingError(str(error)) from None
    try:
        caps = capbench.read(capacitance or CAPACITANCE)
    except capbench.CapacitanceError as error:
        raise SizingError(str(error)) from None
    inputs = study.Inputs(table, comparator_data(comparator), caps, spec.ripple, spec.dc_error,
                          (spec.iload_min, spec.iload_max))
    for condition in CONDITIONS:
        inputs.array_cap(condition)
    return spec, inputs


# rules

def register_for(width_um, table, spec, beta=BETA, conditions=CONDITIONS):
    """Fine window and coarse array that reach the full load at the weakest condition.

    The fine window holds the code of the lightest load at every condition, the aux units and one coarse step
    with the mode-1 span beside it, so the light load never moves the coarse code. The coarse ratio is the
    one that needs the fewest register bits.
    """
    weakest = min(width_um * table.per_um(c) for c in conditions)
    errors = [table.coarse_error(c) for c in conditions]
    low = (1 + min(errors)) * (1 + study.RATIO_SHIFTS[0]) - 1
    high = (1 + max(errors)) * (1 + study.RATIO_SHIFTS[-1]) - 1
    needed = study.FULL_LOAD / weakest
    light = math.ceil(spec.iload_min / weakest - 1e-9)
    best = None
    for ratio in range(2, RATIO_MAX + 1):
        if not 1 + ratio * low > 0 or ratio * width_um > COARSE_WIDTH_MAX_UM:
            break
        fine = light + beta + math.ceil(ratio * (1 + high) - 1e-9) + 2
        coarse = max(0, math.ceil((needed - fine) / (ratio * (1 + low)) - 1e-9))
        if best is None or fine + coarse < best.fine_bits + best.coarse_bits:
            best = Register(fine, ratio, coarse)
    if best is None:
        raise SizingError(f"no coarse ratio of at least 2 keeps a coarse step positive with a ratio error of "
                          f"{low:+.1%} and the coarse device below {COARSE_WIDTH_MAX_UM} um")
    return best


def capacitor_split(inputs, mim_unit, conditions=CONDITIONS):
    """MIM units and the user's largest load, from the room that tau / T_S at the lightest load leaves.

    Half of the room goes to the MIM, so the rest is left for the load's own capacitance.
    """
    width = 1.0
    rooms, per_unit = [], []
    for condition in conditions:
        probe = study.Design(width, Register(1), BETA, 0, mim_unit, 0.0)
        plant = study.plant_at(inputs, probe, condition)
        conductance = plant.balance(inputs.load_range[0])[1]
        limit = study.TAU_LIMIT / study.FS * conductance
        rooms.append(limit - inputs.array_cap(condition))
        per_unit.append(mim_unit * study.mim_cap_ratio(condition.cap) + inputs.cout_wiring(1))
    if min(rooms) <= 0:
        index = int(np.argmin(rooms))
        raise SizingError(f"the array alone breaks tau / T_S of {study.TAU_LIMIT} at {conditions[index].name}")
    units = min(int(room / 2 // unit) for room, unit in zip(rooms, per_unit))
    user = min(room - units * unit for room, unit in zip(rooms, per_unit))
    return units, math.floor(user / USER_GRID + 1e-9) * USER_GRID


def width_estimate(inputs, spec, mim_unit, units, user):
    """Fine width at which half of the light-load step fills the tightest DC-error budget."""
    widths = []
    for condition in CONDITIONS:
        probe = study.Design(1.0, Register(1), BETA, units, mim_unit, user)
        plant = study.plant_at(inputs, probe, condition)
        budget = study.budgets(inputs, probe, condition)[0]
        step_per_um = plant.step(spec.iload_min)
        widths.append(2 * budget / step_per_um)
    return min(widths)


@dataclass
class Trim:
    range_mv: float
    step_mv: float
    bits: int
    unit_w_um: float
    corner_step_mv: float
    corner_range_mv: float


def trim_for(comparator):
    """Trim range from the raw offset spread, and the LSB capacitor of the measured cell.

    The drawn LSB is kept while no corner's step exceeds the residual limit, and scaled down otherwise. The
    magnitude bits are the fewest for which the weakest corner covers the range with the code frozen at 27 C.
    """
    corners = comparator["corners"].values()
    range_mv = math.ceil(TRIM_SIGMAS * comparator["offset_sigma_mv"] - 1e-9)
    step_mv = comparator["residual_limit_mv"]
    largest = max(c["trim_step_mv"] * c["range_ratio_max"] for c in corners)
    smallest = min(c["trim_step_mv"] * c["range_ratio_min"] for c in corners)
    width = comparator["trim_unit_w_um"]
    if largest > step_mv:
        width = math.floor(width * step_mv / largest / WIDTH_GRID_UM + 1e-9) * WIDTH_GRID_UM
    width = round(max(width, TRIM_WIDTH_MIN_UM), 2)
    scale = width / comparator["trim_unit_w_um"]
    bits = 1
    while (2 ** bits - 1) * smallest * scale < range_mv:
        bits += 1
    return Trim(range_mv, step_mv, bits, width, largest * scale, (2 ** bits - 1) * smallest * scale)


@dataclass
class Sized:
    spec: Specification
    design: study.Design
    evaluation: object
    trim: Trim
    leakage: float
    tried: list


def size(spec, inputs, cout_unit=COUT_UNIT_UM):
    mim_unit = study.mim_unit_cap(*cout_unit)
    units, user = capacitor_split(inputs, mim_unit)
    estimate = width_estimate(inputs, spec, mim_unit, units, user)
    start = max(math.floor(estimate * 1.1 / WIDTH_GRID_UM), math.ceil(WIDTH_MIN_UM / WIDTH_GRID_UM - 1e-9))
    widths = [round(k * WIDTH_GRID_UM, 2) for k in range(start, math.ceil(WIDTH_MIN_UM / WIDTH_GRID_UM) - 1, -1)]

    def design_at(width):
        return study.Design(width, register_for(width, inputs.table, spec), BETA, units, mim_unit, user)

    # light loads first, where the step and the gaps are largest
    light = {}

    def light_failing(width):
        if width not in light:
            light[width] = study.evaluate(inputs, design_at(width), high=spec.iload_min + study.GAP_SPAN,
                                          ratio_shifts=(0.0,), gaps=False, stop=True).failing
        return light[width]

    tried, failing = [], None
    for index, width in enumerate(widths):
        # the worst DC error is not monotonic in the width, so the two narrower widths must hold too
        below = widths[index:index + SETTLED_WIDTHS]
        failing = next((found for found in map(light_failing, below) if found), None)
        if failing is None:
            design = design_at(width)
            whole = study.evaluate(inputs, design, stop=True)
            if whole.holds:
                trim = trim_for(inputs.comparator)
                leakage = (design.register.fine_bits + design.register.coarse_bits) * study.register_leakage_per_bit()
                return Sized(spec, design, whole, trim, leakage, tried)
            failing = whole.failing
        tried.append((width, failing[0], failing[1].condition))
    row, worst = failing
    raise SizingError(f"no fine width down to {WIDTH_MIN_UM} um meets the {row} row at {worst.condition}")


def check_uniform(inputs, n_units, width_um, cout_units, user_pf):
    """The plain array of one bit a unit, judged at light load by the same rows as a sized design."""
    design = study.Design(width_um, Register(n_units), BETA, cout_units, study.mim_unit_cap(*COUT_UNIT_UM),
                          user_pf * 1e-12)
    evaluation = study.evaluate(inputs, design, high=inputs.load_range[0] + study.GAP_SPAN, gaps=False, stop=True)
    failing = evaluation.failing
    if failing:
        row, worst = failing
        raise SizingError(f"a uniform array of {n_units} units of {width_um:g} um fails the {row} row at "
                          f"{worst.condition}: {abs(worst.dc_error) * 1e3:.1f} mV of DC error against "
                          f"{worst.dc_budget * 1e3:.1f} mV, {worst.ripple * 1e3:.1f} mV of ripple")
    return evaluation


# design file

def render(sized, sources):
    design, trim, evaluation = sized.design, sized.trim, sized.evaluation
    register = design.register
    lines = [
        "# generated by dldo-sizer size (dldo_sizer/sizing.py); edit the inputs, not this file",
        f"# inputs: {', '.join(sources)}",
        f"fine_bits = {register.fine_bits}",
        f"coarse_bits = {register.coarse_bits}",
        f"coarse_ratio = {register.coarse_ratio}",
        f"beta = {design.beta}",
        f"unit_w_um = {design.width_um:.2f}",
        f"unit_l_um = {study.UNIT_LENGTH:.2f}",
        f"cl_pf = {design.cout_units * design.mim_unit * 1e12:.3f}",
        f"max_load_cap_pf = {design.user_cap * 1e12:.1f}",
        f"cout_units = {design.cout_units}",
        f"cout_unit_w_um = {COUT_UNIT_UM[0]:.1f}",
        f"cout_unit_l_um = {COUT_UNIT_UM[1]:.1f}",
        f"trim_range_mv = {trim.range_mv:g}",
        f"trim_step_mv = {trim.step_mv:g}",
        f"trim_bits = {trim.bits}",
        f"trim_unit_w_um = {trim.unit_w_um:.2f}",
        f"iq_register_leakage_ua = {sized.leakage * 1e6:.2f}",
        "",
        "[predicted]",
        f"total_units = {register.total}",
        f"worst_ripple_mv = {evaluation.worst('ripple').ripple * 1e3:.2f}",
        f"worst_dc_error_mv = {abs(evaluation.worst('dc_error').dc_error) * 1e3:.2f}",
        f"widest_gap_of_a_step = {max(row.widest_gap for row in evaluation.rows):.2e}",
        f"trim_step_worst_mv = {trim.corner_step_mv:.2f}",
        f"trim_range_worst_mv = {trim.corner_range_mv:.1f}",
    ]
    for condition in CONDITIONS:
        rows = [row for row in evaluation.rows if row.condition == condition.name]
        ripple = max(rows, key=lambda row: row.ripple)
        error = max(rows, key=lambda row: abs(row.dc_error))
        lines += ["", "[[predicted.condition]]", f'name = "{condition.name}"',
                  f"ripple_mv = {ripple.ripple * 1e3:.2f}", f"ripple_budget_mv = {ripple.ripple_budget * 1e3:.2f}",
                  f"dc_error_mv = {abs(error.dc_error) * 1e3:.2f}", f"dc_budget_mv = {error.dc_budget * 1e3:.2f}",
                  f"tau_over_ts_max = {max(row.tau_over_ts for row in rows):.4f}"]
    return "\n".join(lines) + "\n"


def run(limits=LIMITS, comparator=None, unit_data=None, output=OUTPUT, capacitance=None):
    spec, inputs = read_inputs(limits, comparator, unit_data, capacitance)
    sized = size(spec, inputs)
    sources = [_relative(Path(path)) for path in (limits, unit_data or UNIT_DATA, comparator or COMPARATOR,
                                                   capacitance or CAPACITANCE)]
    text = render(sized, sources)
    if output is not None:
        Path(output).write_text(text)
    return sized, text


def _relative(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return path.name


DESIGN_KEYS = {
    "fine_bits": int,
    "coarse_bits": int,
    "coarse_ratio": int,
    "beta": int,
    "unit_w_um": float,
    "unit_l_um": float,
    "cl_pf": float,
    "max_load_cap_pf": float,
    "cout_units": int,
    "cout_unit_w_um": float,
    "cout_unit_l_um": float,
    "trim_range_mv": float,
    "trim_step_mv": float,
    "trim_bits": int,
    "trim_unit_w_um": float,
}
ZERO_ALLOWED = ("beta", "max_load_cap_pf")
# every key that render writes; a file with another key was not written by this tool
KNOWN_KEYS = set(DESIGN_KEYS) | {"iq_register_leakage_ua", "predicted"}
# shortest channel of sky130_fd_pr__pfet_01v8_lvt in the kit's models
MIN_L_UM = 0.35


def load_design(path=OUTPUT, keys=DESIGN_KEYS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: not found, dldo-sizer size writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML: {error}") from None
    unknown = sorted(set(data) - KNOWN_KEYS)
    if unknown:
        raise SizingError(f"{path}: unknown key{'s' if len(unknown) > 1 else ''} {', '.join(unknown)}")
    missing = [key for key in keys if key not in data]
    if missing:
        raise SizingError(f"{path}: missing key{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    sizes = {}
    for key, kind in keys.items():
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise SizingError(f"{path}: {key} must be {'an integer' if kind is int else 'a number'}, found {value!r}")
        if value < 0 or (value == 0 and key not in ZERO_ALLOWED):
            raise SizingError(f"{path}: {key} must be {'at least 0' if key in ZERO_ALLOWED else 'positive'}, "
                              f"found {value!r}")
        sizes[key] = kind(value)
    if "unit_l_um" in data and not data["unit_l_um"] >= MIN_L_UM - 1e-9:
        raise SizingError(f"{path}: unit_l_um must be at least {MIN_L_UM}, found {data['unit_l_um']!r}")
    return sizes
