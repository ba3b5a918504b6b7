from dataclasses import dataclass, field

import numpy as np

from .decisions import DecisionError, mode
from .df import LOADS

SUBSTEPS = 1


class ModelError(ValueError):
    pass


def _whole(value, name, low):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < low:
        raise ModelError(f"{name} must be an integer of at least {low}, got {value!r}")
    return int(value)


@dataclass(frozen=True, eq=False)
class Unit:
    """Current of one fine unit against VOUT, piecewise linear through the tabulated points."""
    vout: np.ndarray
    current: np.ndarray
    slope: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        vout = np.asarray(self.vout, dtype=float)
        current = np.asarray(self.current, dtype=float)
        if vout.ndim != 1 or vout.shape != current.shape or vout.size < 2:
            raise ModelError("a unit needs at least two points of VOUT and current of equal length")
        if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(current))):
            raise ModelError("the unit table holds a value that is not finite")
        if np.any(np.diff(vout) <= 0):
            raise ModelError("the unit table's VOUT points must rise")
        slope = np.diff(current) / np.diff(vout)
        if np.any(slope >= 0):
            raise ModelError("the unit current must fall as VOUT rises")
        object.__setattr__(self, "vout", vout)
        object.__setattr__(self, "current", current)
        object.__setattr__(self, "slope", slope)

    @classmethod
    def linear(cls, iunit, vin, vref):
        # a triode conductance through zero at VOUT = VIN and iunit at VOUT = VREF
        if not iunit > 0 or not vin > vref:
            raise ModelError(f"a linear unit needs iunit > 0 and vin > vref, got {iunit!r}, {vin!r}, {vref!r}")
        return cls(np.array([vref, vin]), np.array([iunit, 0.0]))

    def at(self, v):
        """Current and its slope dI/dVOUT; the end segments carry on beyond the table."""
        index = np.minimum(np.maximum(np.searchsorted(self.vout, v) - 1, 0), self.vout.size - 2)
        slope = self.slope[index]
        return self.current[index] + slope * (v - self.vout[index]), slope

    def scaled(self, factor):
        return Unit(self.vout, self.current * factor)


@dataclass(frozen=True)
class Register:
    """Fine window of fine_bits units over coarse_bits units of coarse_ratio fine units each."""
    fine_bits: int
    coarse_ratio: int = 1
    coarse_bits: int = 0

    def __post_init__(self):
        _whole(self.fine_bits, "fine_bits", 1)
        _whole(self.coarse_ratio, "coarse_ratio", 1)
        _whole(self.coarse_bits, "coarse_bits", 0)
        if self.coarse_bits and self.fine_bits < self.coarse_ratio:
            raise ModelError(f"fine_bits ({self.fine_bits}) must be at least coarse_ratio ({self.coarse_ratio}), "
                             "or the fine reload after a coarse step leaves the window")

    @property
    def total(self):
        return self.fine_bits + self.coarse_ratio * self.coarse_bits

    def code(self, coarse, fine):
        return self.coarse_ratio * np.asarray(coarse) + np.asarray(fine)

    def preset(self, code):
        """Coarse code nearest to a total code with the fine section at half, as the block's preset loads it."""
        half = self.fine_bits // 2
        coarse = np.clip(np.round((np.asarray(code, dtype=float) - half) / self.coarse_ratio), 0, self.coarse_bits)
        return coarse.astype(int), np.full(np.shape(coarse), half, dtype=int)

    def shift(self, coarse, fine, up):
        """One edge: the total code moves by one fine unit, the coarse section steps at the ends of the window."""
        full, empty = fine == self.fine_bits, fine == 0
        step_up = up & full & (coarse < self.coarse_bits)
        step_down = ~up & empty & (coarse > 0)
        fine = np.where(up, np.minimum(fine + 1, self.fine_bits), np.maximum(fine - 1, 0))
        fine = np.where(step_up, self.fine_bits - self.coarse_ratio + 1, fine)
        fine = np.where(step_down, self.coarse_ratio - 1, fine)
        coarse = coarse + step_up.astype(int) - step_down.astype(int)
        return coarse, fine


@dataclass(frozen=True)
class Plant:
    register: Register
    beta: int
    unit: Unit
    c_total: float
    fs: float = 10e6
    vin: float = 0.9
    vref: float = 0.8
    load: str = "current"
    offset: float = 0.0
    delay: float = 0.0
    coarse_error: float = 0.0

    def __post_init__(self):
        if not isinstance(self.register, Register):
            raise ModelError(f"register must be a Register, got {self.register!r}")
        if not isinstance(self.unit, Unit):
            raise ModelError(f"unit must be a Unit, got {self.unit!r}")
        if isinstance(self.beta, bool) or not isinstance(self.beta, int) or not 0 <= self.beta <= 5:
            raise ModelError(f"beta must be an integer from 0 to 5, got {self.beta!r}")
        for name in ("c_total", "fs", "vin", "vref"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)!r}")
        if not self.vref < self.vin:
            raise ModelError(f"vref must lie below vin, got {self.vref} V against {self.vin} V")
        if self.load not in LOADS:
            raise ModelError(f"load must be one of {', '.join(LOADS)}, got {self.load!r}")
        if not 0 <= self.delay < 1 / self.fs:
            raise ModelError(f"delay must lie inside one period, got {self.delay!r}")
        if not 1 + self.register.coarse_ratio * self.coarse_error > 0:
            raise ModelError(f"a coarse ratio error of {self.coarse_error!r} makes a coarse step move the output "
                             "the wrong way")

    @classmethod
    def uniform(cls, n_units, beta, iunit, cl, vin=0.9, vref=0.8, load="resistive", **options):
        """The plain array of the review findings: n_units equal linear units, one bit each."""
        return cls(Register(n_units), beta, Unit.linear(iunit, vin, vref), cl, vin=vin, vref=vref, load=load,
                   **options)

    @property
    def ts(self):
        return 1.0 / self.fs

    @property
    def coarse_units(self):
        return self.register.coarse_ratio * (1.0 + self.coarse_error)

    def units_on(self, coarse, fine, aux):
        return fine + self.beta * aux + self.coarse_units * coarse

    def balance(self, iload):
        """Fine units on at VOUT = VREF, and the conductance of the output node there."""
        iload = np.asarray(iload, dtype=float)
        current, slope = self.unit.at(self.vref)
        units = iload / current
        conductance = -units * slope + (iload / self.vref if self.load == "resistive" else 0.0)
        return units, conductance

    def step(self, iload):
        """Settled output step of one fine unit at the balance point."""
        current = self.unit.at(self.vref)[0]
        return current / self.balance(iload)[1]

    def tau(self, iload):
        return self.c_total / self.balance(iload)[1]

    def balance_code(self, iload):
        return self.balance(iload)[0] - self.beta / 2.0


@dataclass
class Result:
    plant: Plant
    iload: np.ndarray
    decisions: np.ndarray
    codes: np.ndarray
    coarse: np.ndarray
    vmax: np.ndarray
    vmin: np.ndarray
    vmean: np.ndarray
    first_reversal: np.ndarray

    @property
    def ripple(self):
        return self.vmax - self.vmin

    @property
    def dc_error(self):
        return self.vmean - self.plant.vref

    @property
    def code_min(self):
        return self.codes.min(axis=1)

    @property
    def code_max(self):
        return self.codes.max(axis=1)

    @property
    def coarse_moves(self):
        return np.any(self.coarse[:, 1:] != self.coarse[:, :-1], axis=1)

    @property
    def regulated(self):
        alternating = np.any(self.decisions[:, 1:] != self.decisions[:, :-1], axis=1)
        inside = (self.code_min > 0) & (self.code_max < self.plant.register.total)
        return alternating & inside

    @property
    def modes(self):
        # many loads share one decision pattern, so each pattern is judged once
        packed = np.packbits(self.decisions > 0, axis=1)
        keys = packed.view(np.dtype((np.void, packed.shape[1]))).reshape(-1)
        _, first, index = np.unique(keys, return_index=True, return_inverse=True)
        found = np.array([steady_mode(self.decisions[k]) for k in first], dtype=int)
        return found[np.asarray(index).reshape(-1)]


def steady_mode(decisions):
    try:
        return mode(decisions)
    except DecisionError:
        return 0


def _linear_step(v, around, units, plant, iload, duration):
    # exact step of the output with the unit and the load linearised at the voltage around
    current, slope = plant.unit.at(around)
    if plant.load == "current":
        rate = units * slope / plant.c_total
        drift = (units * (current + slope * (v - around)) - iload) / plant.c_total
    else:
        conductance = iload / plant.vref
        rate = (units * slope - conductance) / plant.c_total
        drift = (units * (current + slope * (v - around)) - conductance * v) / plant.c_total
    x = rate * duration
    small = np.abs(x) < 1e-6
    if small.any():
        safe = np.where(small, 1.0, rate)
        grown = np.expm1(x)
        dv = np.where(small, drift * duration * (1 + x / 2), drift * grown / safe)
        excess = np.where(small, duration ** 2 * (0.5 + x / 6), (grown / safe - duration) / safe)
    else:
        grown = np.expm1(x)
        dv = drift * grown / rate
        excess = (grown / rate - duration) / rate
    return v + dv, v * duration + drift * excess


def _substep(v, units, plant, iload, duration):
    # linearised again at the midpoint that a first step predicts, which makes the step second order
    middle, _ = _linear_step(v, v, units, plant, iload, duration / 2)
    return _linear_step(v, middle, units, plant, iload, duration)


def _segment(v, units, plant, iload, duration, substeps, bounds=None):
    area = np.zeros_like(v)
    h = duration / substeps
    for _ in range(substeps):
        v, part = _substep(v, units, plant, iload, h)
        area += part
        if bounds is not None:
            np.maximum(bounds[0], v, out=bounds[0])
            np.minimum(bounds[1], v, out=bounds[1])
    return v, area


def simulate(plant, iload, preset=None, settle=96, window=32, v0=None, substeps=SUBSTEPS):
    """Steady state of the sampled loop at each load, from the preset the bench loads.

    preset is a total code (the coarse code nearest to it is loaded with the fine section at half) or a pair of
    coarse and fine codes; by default the code nearest to the balance point.
    """
    iload = np.atleast_1d(np.asarray(iload, dtype=float))
    if np.any(~(iload > 0)):
        raise ModelError("every load current must be positive")
    if settle < 0 or window < 8 or substeps < 1:
        raise ModelError("settle must be at least 0, window at least 8 periods and substeps at least 1")
    count = iload.size
    register = plant.register
    if isinstance(preset, tuple):
        coarse, fine = (np.broadcast_to(np.asarray(part), (count,)).copy() for part in preset)
        if np.any((coarse < 0) | (coarse > register.coarse_bits) | (fine < 0) | (fine > register.fine_bits)):
            raise ModelError("a preset pair lies outside the register")
    else:
        code = plant.balance_code(iload) if preset is None else np.broadcast_to(np.asarray(preset, float), (count,))
        if preset is not None and np.any((code < 0) | (code > register.total) | (code != np.round(code))):
            raise ModelError(f"preset codes must be whole numbers from 0 to {register.total}")
        if register.coarse_bits:
            coarse, fine = register.preset(code)
        else:
            coarse, fine = np.zeros(count, dtype=int), np.clip(np.round(code), 0, register.total).astype(int)
    coarse, fine = coarse.astype(int), fine.astype(int)
    v = np.full(count, plant.vref) if v0 is None else np.broadcast_to(np.asarray(v0, dtype=float), (count,)).copy()

    ts, delay = plant.ts, plant.delay
    up_last = np.zeros(count, dtype=bool)
    first_reversal = np.full(count, -1)
    decisions = np.zeros((count, window), dtype=np.int8)
    codes = np.zeros((count, window), dtype=np.int32)
    coarse_codes = np.zeros((count, window), dtype=np.int32)
    bounds = (np.full(count, -np.inf), np.full(count, np.inf))
    area = np.zeros(count)

    for n in range(settle + window):
        # comparator at the rising edge
        up = v < plant.vref + plant.offset
        if n > 0:
            reversed_now = (up != up_last) & (first_reversal < 0)
            first_reversal[reversed_now] = n
        recording = n >= settle
        if recording:
            k = n - settle
            decisions[:, k] = np.where(up, 1, -1)
            np.maximum(bounds[0], v, out=bounds[0])
            np.minimum(bounds[1], v, out=bounds[1])

        # old sum until the decision, then the register shift by UPQ and the aux units by UP together
        if delay > 0:
            v, part = _segment(v, plant.units_on(coarse, fine, up_last), plant, iload, delay, substeps,
                               bounds if recording else None)
            area += part if recording else 0.0
        if n > 0:
            coarse, fine = register.shift(coarse, fine, up_last)
        if recording:
            codes[:, k] = register.code(coarse, fine)
            coarse_codes[:, k] = coarse
        v, part = _segment(v, plant.units_on(coarse, fine, up), plant, iload, ts - delay, substeps,
                           bounds if recording else None)
        if recording:
            area += part
        up_last = up

    return Result(plant, iload, decisions, codes, coarse_codes, bounds[0], bounds[1], area / (window * ts),
                  first_reversal)
