from dataclasses import dataclass

import numpy as np

from .decisions import DecisionError, mode
from .df import LOADS


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Plant:
    n_units: int
    beta: int
    iunit: float
    cl: float
    fs: float = 10e6
    vin: float = 0.9
    vref: float = 0.8
    load: str = "resistive"
    offset: float = 0.0
    aux_delay: float = 0.0

    def __post_init__(self):
        if isinstance(self.n_units, bool) or not isinstance(self.n_units, int) or self.n_units < 1:
            raise ModelError(f"n_units must be a positive integer, got {self.n_units!r}")
        if isinstance(self.beta, bool) or not isinstance(self.beta, int) or not 0 <= self.beta <= 5:
            raise ModelError(f"beta must be an integer from 0 to 5, got {self.beta!r}")
        for name in ("iunit", "cl", "fs", "vin", "vref"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)!r}")
        if not self.vref < self.vin:
            raise ModelError(f"vref must lie below vin, got {self.vref} V against {self.vin} V")
        if self.load not in LOADS:
            raise ModelError(f"load must be one of {', '.join(LOADS)}, got {self.load!r}")
        if not 0 <= self.aux_delay < 1 / self.fs:
            raise ModelError(f"aux_delay must lie inside one period, got {self.aux_delay!r}")

    @property
    def ts(self):
        return 1.0 / self.fs

    @property
    def vds(self):
        return self.vin - self.vref

    # each unit is a triode conductance fitted at VOUT = VREF
    @property
    def g_unit(self):
        return self.iunit / self.vds

    def r_eff(self, iload):
        r_pass = self.vds / np.asarray(iload, dtype=float)
        if self.load == "current":
            return r_pass
        r_load = self.vref / np.asarray(iload, dtype=float)
        return r_load * r_pass / (r_load + r_pass)

    def lsb(self, iload):
        return self.iunit * self.r_eff(iload)

    def balance_code(self, iload):
        iload = np.asarray(iload, dtype=float)
        return iload / self.iunit - self.beta / 2.0


@dataclass
class Result:
    plant: Plant
    iload: np.ndarray
    decisions: np.ndarray
    codes: np.ndarray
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
    def regulated(self):
        alternating = np.any(self.decisions[:, 1:] != self.decisions[:, :-1], axis=1)
        inside = (self.code_min > 0) & (self.code_max < self.plant.n_units)
        return alternating & inside

    @property
    def modes(self):
        return np.array([steady_mode(row) for row in self.decisions])


def steady_mode(decisions):
    try:
        return mode(decisions)
    except DecisionError:
        return 0


def _segment(v0, conductance, plant, iload, duration):
    vin, cl = plant.vin, plant.cl
    if plant.load == "current":
        total = conductance
        target = np.where(total > 0, vin - iload / np.where(total > 0, total, 1.0), 0.0)
    else:
        total = conductance + iload / plant.vref
        target = conductance * vin / total

    # a current sink with every unit off discharges the output linearly
    ramp = total <= 0
    tau = cl / np.where(ramp, 1.0, total)
    decay = np.exp(-duration / tau)
    v1 = np.where(ramp, v0 - iload * duration / cl, target + (v0 - target) * decay)
    area = np.where(ramp, v0 * duration - 0.5 * iload * duration ** 2 / cl,
                    target * duration + (v0 - target) * tau * (1 - decay))
    return v1, area


def simulate(plant, iload, preset=None, settle=400, window=64, v0=None):
    iload = np.atleast_1d(np.asarray(iload, dtype=float))
    if np.any(~(iload > 0)):
        raise ModelError("every load current must be positive")
    if settle < 0 or window < 8:
        raise ModelError("settle must be at least 0 and window at least 8 periods")
    count = iload.size
    if preset is None:
        preset = np.clip(np.round(plant.balance_code(iload)), 0, plant.n_units)
    code = np.broadcast_to(np.asarray(preset, dtype=float), (count,)).copy()
    if np.any((code < 0) | (code > plant.n_units) | (code != np.round(code))):
        raise ModelError(f"preset codes must be whole numbers from 0 to {plant.n_units}")
    v = np.full(count, plant.vref) if v0 is None else np.broadcast_to(np.asarray(v0, dtype=float), (count,)).copy()

    g, beta, ts = plant.g_unit, plant.beta, plant.ts
    delay = plant.aux_delay
    up_last = np.zeros(count, dtype=bool)
    first_reversal = np.full(count, -1)
    decisions = np.zeros((count, window), dtype=np.int8)
    codes = np.zeros((count, window), dtype=np.int32)
    vmax = np.full(count, -np.inf)
    vmin = np.full(count, np.inf)
    area = np.zeros(count)

    for n in range(settle + window):
        # comparator at the rising edge, register shifts by the decision held since the last falling edge
        up = v < plant.vref + plant.offset
        if n > 0:
            code = np.clip(code + np.where(up_last, 1, -1), 0, plant.n_units)
            reversed_now = (up != up_last) & (first_reversal < 0)
            first_reversal[reversed_now] = n

        # aux units follow the new decision after the comparator delay
        recording = n >= settle
        if recording:
            k = n - settle
            decisions[:, k] = np.where(up, 1, -1)
            codes[:, k] = code
            vmax = np.maximum(vmax, v)
            vmin = np.minimum(vmin, v)
        if delay > 0:
            v, part = _segment(v, (code + beta * up_last) * g, plant, iload, delay)
            if recording:
                area += part
                vmax = np.maximum(vmax, v)
                vmin = np.minimum(vmin, v)
        v, part = _segment(v, (code + beta * up) * g, plant, iload, ts - delay)
        if recording:
            area += part
            vmax = np.maximum(vmax, v)
            vmin = np.minimum(vmin, v)
        up_last = up

    return Result(plant, iload, decisions, codes, vmax, vmin, area / (window * ts), first_reversal)
