from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sampled import Unit

ROOT = Path(__file__).resolve().parent.parent
UNIT_DATA = ROOT / "design" / "unit_current.txt"
PROBE_DATA = ROOT / "tests" / "fixtures" / "unit_current_probe.txt"
EXTRACTED = ROOT / "build" / "extracted"
HEADER = ["corner", "temp", "vin", "vdd", "vout", "fine_a_per_um", "coarse_a_per_um", "off_a_per_um"]
VOUT_START, VOUT_STOP, VOUT_STEP = 0.70, 0.86, 0.01
VOUT_POINTS = tuple(round(VOUT_START + k * VOUT_STEP, 3)
                    for k in range(int(round((VOUT_STOP - VOUT_START) / VOUT_STEP)) + 1))
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class UnitDataError(ValueError):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    temp: float
    vin: float
    vdd: float
    cap: str
    comparator: str

    @property
    def key(self):
        return (self.process, float(self.temp), round(self.vin, 3))


# The crossings take the comparator figures of the corner at their own temperature, so the strongest units
# at -40 C are judged with the cold residual.
CONDITIONS = (
    Condition("tt", "tt", 27, 0.900, 1.80, "nom", "tt"),
    Condition("slow_cold", "ss", -40, 0.882, 1.60, "high", "slow_cold"),
    Condition("fast_hot", "ff", 100, 0.918, 1.95, "low", "fast_hot"),
    Condition("weakest unit", "sf", -40, 0.882, 1.60, "nom", "slow_cold"),
    Condition("strongest unit ff", "ff", -40, 0.918, 1.95, "nom", "slow_cold"),
    Condition("strongest unit fs", "fs", -40, 0.918, 1.95, "nom", "slow_cold"),
    Condition("ff hot, VIN and VDD low", "ff", 100, 0.882, 1.60, "nom", "fast_hot"),
    Condition("fast, high C", "ff", 100, 0.918, 1.95, "high", "fast_hot"),
    Condition("slow, low C", "ss", -40, 0.882, 1.60, "low", "slow_cold"),
)


def unit_conditions(conditions=CONDITIONS):
    """Distinct transistor conditions of the unit bench, in the order first named."""
    seen = {}
    for condition in conditions:
        seen.setdefault(condition.key, condition)
    return list(seen.values())


@dataclass
class UnitTable:
    path: Path
    points: dict

    def _row(self, condition):
        key = condition.key if isinstance(condition, Condition) else condition
        if key not in self.points:
            process, temp, vin = key
            raise UnitDataError(f"{self.path.name} has no data for {process}, {temp:g} C, VIN {vin:.3f} V")
        return self.points[key]

    def fine(self, condition, width_um):
        vout, fine, _ = self._row(condition)
        return Unit(vout, fine * width_um)

    def per_um(self, condition, vout=0.8):
        vout_points, fine, _ = self._row(condition)
        return float(np.interp(vout, vout_points, fine))

    def coarse_error(self, condition, vout=0.8):
        """Coarse unit current over m fine units, less one, at equal drawn width."""
        vout_points, fine, coarse = self._row(condition)
        return float(np.interp(vout, vout_points, coarse) / np.interp(vout, vout_points, fine) - 1.0)


def read_unit_table(path=UNIT_DATA):
    path = Path(path)
    if not path.is_file():
        raise UnitDataError(f"unit data {path} is missing; run python3 -m dldo_sizer.unitbench")
    header, rows = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        where = f"{path.name} line {number}"
        if header is None:
            if fields != HEADER:
                raise UnitDataError(f"{where}: the header is {line!r}, not {' '.join(HEADER)!r}")
            header = fields
            continue
        if len(fields) != len(HEADER):
            raise UnitDataError(f"{where} is garbled: {line!r}")
        if fields[0] not in PROCESSES:
            raise UnitDataError(f"{where}: unknown process {fields[0]!r}")
        try:
            temp, vin, _, vout, fine, coarse, _ = (float(field) for field in fields[1:])
        except ValueError:
            raise UnitDataError(f"{where} is garbled: {line!r}") from None
        if not (np.isfinite(fine) and np.isfinite(coarse) and fine > 0 and coarse > 0):
            raise UnitDataError(f"{where}: the on currents must be positive, got {fields[5]} and {fields[6]}")
        key, point = (fields[0], temp, round(vin, 3)), round(vout, 3)
        if point in rows.setdefault(key, {}):
            raise UnitDataError(f"{where}: VOUT {point:.3f} V appears twice for {fields[0]}, {temp:g} C")
        rows[key][point] = (fine, coarse)
    if header is None or not rows:
        raise UnitDataError(f"{path.name} holds no unit data")

    points = {}
    for key, found in rows.items():
        missing = [vout for vout in VOUT_POINTS if vout not in found]
        if missing:
            raise UnitDataError(f"{path.name}: {key[0]}, {key[1]:g} C, VIN {key[2]:.3f} V has no point at "
                                f"VOUT {missing[0]:.3f} V")
        vout = np.array(sorted(found))
        fine = np.array([found[v][0] for v in vout])
        coarse = np.array([found[v][1] for v in vout])
        if np.any(np.diff(fine) >= 0) or np.any(np.diff(coarse) >= 0):
            raise UnitDataError(f"{path.name}: the current of {key[0]}, {key[1]:g} C does not fall as VOUT rises")
        points[key] = (vout, fine, coarse)
    return UnitTable(path, points)


def check_conditions(table, conditions=CONDITIONS):
    for condition in conditions:
        table._row(condition)
    return table


def read_probe(path=PROBE_DATA):
    """One current per um at VOUT = 0.8 V for each probe point, from the schematic probe made before layout."""
    path = Path(path)
    if not path.is_file():
        raise UnitDataError(f"probe data {path} is missing")
    table, header = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if header is None:
            header = fields
            if header[:5] != ["corner", "temp", "vin", "l_um", "ion_a_per_um"]:
                raise UnitDataError(f"{path.name} line {number}: unexpected header {line!r}")
            continue
        try:
            table[(fields[0], float(fields[1]), round(float(fields[2]), 3), round(float(fields[3]), 3))] = \
                float(fields[4])
        except (ValueError, IndexError):
            raise UnitDataError(f"{path.name} line {number} is garbled: {line!r}") from None
    return table
