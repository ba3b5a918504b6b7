import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import study
from .numbers import UsageError, number

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dldo.limits.toml"
COMPARATOR_LIMITS = ROOT / "signoff" / "comparator.limits.toml"
COMPARATOR = ROOT / "design" / "comparator_measured.toml"
OUTPUT = ROOT / "design" / "dldo.toml"
N_STEP = 20
N_START = 200
CL_CHOICES = study.CL_VALUES
BETA = 2
FULL_LOAD_MARGIN = 1.1
WIDTH_GRID_UM = 0.01

# shares of the IQ row from the plan's budget table besides leakage and the comparator:
# clocked groups and clock gates, gate toggling of the units, and the margin
IQ_OTHER_SHARES = (5e-6, 1e-6, 5e-6)
TRIM_SIGMAS = 4.0


class SizingError(ValueError):
    pass


@dataclass
class Specification:
    iload_min: float
    iload_max: float
    ripple: float
    dc_error: float
    iq: float
    comparator_residual: float


def spec_limits(path=LIMITS, comparator_path=None):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"the limits file {path} is missing")
    data = tomllib.loads(path.read_text())
    rows = {row.get("name"): row for row in data.get("spec", [])}
    for name in ("load_range", "ripple", "dc_error", "iq"):
        if name not in rows:
            raise SizingError(f"{path} has no row {name}")
    loads = rows["load_range"].get("at", {}).get("iload")
    if not isinstance(loads, list) or len(loads) < 2:
        raise SizingError(f"{path}: row load_range names no load range")
    try:
        values = [number(text, "iload") for text in loads]
    except UsageError as error:
        raise SizingError(f"{path}: {error}") from None
    corners = {corner.get("name") for corner in data.get("corner", [])}
    for name in ("tt", "slow_cold", "fast_hot"):
        if name not in corners:
            raise SizingError(f"{path} has no corner {name}")
    residual = comparator_residual(comparator_path)
    return Specification(min(values), max(values), rows["ripple"]["max"] * 1e-3, rows["dc_error"]["max"] * 1e-3,
                         rows["iq"]["max"] * 1e-6, residual)


def comparator_data(path=None, limits=COMPARATOR_LIMITS):
    path = Path(path or COMPARATOR)
    if not path.is_file():
        raise SizingError(f"the comparator data {path} is missing")
    data = tomllib.loads(path.read_text())
    for key in ("offset_sigma_mv", "iq_ua"):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{path}: {key} must be a positive number, got {value!r}")
    limits = Path(limits)
    if not limits.is_file():
        raise SizingError(f"the limits file {limits} is missing")
    rows = {row.get("name"): row for row in tomllib.loads(limits.read_text()).get("spec", [])}
    if "offset_residual" not in rows or "max" not in rows["offset_residual"]:
        raise SizingError(f"{limits} has no row offset_residual with a max")
    return dict(data, residual_limit_mv=rows["offset_residual"]["max"])


def comparator_residual(path=None):
    return comparator_data(path)["residual_limit_mv"] * 1e-3


@dataclass
class Design:
    n_units: int
    width: float
    cl: float
    cl_max: float
    cell: object
    trim_range: float
    trim_step: float
    trim_bits: int
    cout_units: int
    cout_unit: tuple
    iq_leakage: float
    iq_estimate: float


def cout_unit_capacitance(width_um, length_um):
    nominal = study.mim_area_cap("nom")
    return nominal * (width_um + study.mim_width_delta_um()) * (length_um + study.mim_width_delta_um())


def size(spec, table, comparator, n_limit=None, cout_unit=(10.0, 10.0)):
    leak = study.register_leakage_per_bit()
    if n_limit is None:
        leakage_share = spec.iq - comparator["iq_ua"] * 1e-6 - sum(IQ_OTHER_SHARES)
        n_limit = int(leakage_share / leak) - BETA
    budget = spec.dc_error - spec.comparator_residual - 1e-3
    caps = {name: study.mim_cap_ratio(name) for name in ("nom", "high", "low")}
    failing = "dc_error"
    for n_units in range(N_START, n_limit + 1, N_STEP):
        raw = study.FULL_LOAD / (n_units * min(
            study.unit_current_per_um(table, c.process, c.temp, c.vin) for c in study.CONDITIONS))
        width = math.ceil(raw / WIDTH_GRID_UM - 1e-9) * WIDTH_GRID_UM
        holding = []
        for cl in CL_CHOICES:
            cell = study.evaluate(table, n_units, cl, per_lsb=20, cap_ratios=caps, width=width,
                                  low=spec.iload_min, high=spec.iload_max, beta1=False, ripple_limit=spec.ripple,
                                  dc_limit=budget)
            if not cell.holds_limits(spec.ripple, budget):
                failing = cell.failing_row(spec.ripple, budget)
                break
            holding.append(cell)
        if len(holding) >= 2:
            cl_max = holding[-1].cl
            chosen = max((c for c in holding if c.cl <= cl_max / 2), key=lambda c: c.cl, default=holding[0])
            sigma = comparator["offset_sigma_mv"] * 1e-3
            step = comparator["residual_limit_mv"] * 1e-3
            trim_range = math.ceil(TRIM_SIGMAS * sigma * 1e3) * 1e-3
            bits = max(1, math.ceil(math.log2(trim_range / step + 1)))
            unit_cap = cout_unit_capacitance(*cout_unit)
            cout_units = math.ceil(chosen.cl / unit_cap - 1e-9)
            leakage = (n_units + BETA) * leak
            return Design(n_units, width, chosen.cl, cl_max, chosen, trim_range, step, bits, cout_units, cout_unit,
                          leakage, leakage + comparator["iq_ua"] * 1e-6)
    raise SizingError(f"no N up to {n_limit} (the IQ row's leakage share) meets the {failing} row at every condition")


def render(design, sources):
    lines = [
        "# generated by dldo-sizer size (dldo_sizer/sizing.py); edit the inputs, not this file",
        f"# inputs: {', '.join(sources)}",
        f"n_units = {design.n_units}",
        f"beta = {BETA}",
        f"unit_w_um = {design.width:.2f}",
        f"unit_l_um = {study.UNIT_LENGTH:.2f}",
        f"cl_pf = {design.cl * 1e12:g}",
        f"max_load_cap_pf = {(design.cl_max - design.cl) * 1e12:g}",
        f"cout_units = {design.cout_units}",
        f"cout_unit_w_um = {design.cout_unit[0]:.1f}",
        f"cout_unit_l_um = {design.cout_unit[1]:.1f}",
        f"trim_range_mv = {design.trim_range * 1e3:g}",
        f"trim_step_mv = {design.trim_step * 1e3:g}",
        f"trim_bits = {design.trim_bits}",
        f"iq_leakage_ua = {design.iq_leakage * 1e6:.2f}",
        f"iq_estimate_ua = {design.iq_estimate * 1e6:.2f}",
        "",
        "[predicted]",
        f"worst_ripple_mv = {design.cell.ripple * 1e3:.2f}",
        f"worst_dc_error_mv = {design.cell.dc_error * 1e3:.2f}",
        f"mode1_coverage = {design.cell.coverage:.4f}",
        f"limiting_condition = \"{design.cell.worst_condition}\"",
    ]
    return "\n".join(lines) + "\n"


def run(limits=LIMITS, comparator=None, unit_data=None, output=OUTPUT, n_limit=None):
    spec = spec_limits(limits, comparator)
    table = study.read_unit_data(unit_data or study.UNIT_DATA)
    design = size(spec, table, comparator_data(comparator), n_limit)
    sources = [_relative(Path(limits)), _relative(Path(unit_data or study.UNIT_DATA)),
               _relative(Path(comparator or COMPARATOR))]
    text = render(design, sources)
    if output is not None:
        Path(output).write_text(text)
    return design, text


def _relative(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return path.name


DESIGN_KEYS = {
    "n_units": int,
    "beta": int,
    "unit_w_um": float,
    "unit_l_um": float,
    "cout_units": int,
    "cout_unit_w_um": float,
    "cout_unit_l_um": float,
    "trim_range_mv": float,
    "trim_step_mv": float,
}


def load_design(path=OUTPUT, keys=DESIGN_KEYS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: not found, dldo-sizer size writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML: {error}") from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise SizingError(f"{path}: missing key{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    sizes = {}
    for key, kind in keys.items():
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise SizingError(f"{path}: {key} must be {'an integer' if kind is int else 'a number'}, found {value!r}")
        if value < 0 or (value == 0 and key != "beta"):
            raise SizingError(f"{path}: {key} must be {'at least 0' if key == 'beta' else 'positive'}, found {value!r}")
        sizes[key] = kind(value)
    return sizes
