from dataclasses import dataclass

import numpy as np

from .sampled import ModelError, simulate

PER_LSB = 20


@dataclass
class Sweep:
    result: object
    per_lsb: float

    @property
    def iload(self):
        return self.result.iload

    @property
    def good(self):
        return (self.result.modes == 1) & self.result.regulated

    @property
    def coverage(self):
        return float(np.mean(self.good))

    @property
    def worst_ripple(self):
        return float(np.max(self.result.ripple))

    @property
    def worst_dc_error(self):
        return float(np.max(np.abs(self.result.dc_error)))

    def worst_at(self, values):
        index = int(np.argmax(values))
        return float(self.iload[index]), float(values[index])

    def gaps(self):
        bad = ~self.good
        edges = np.flatnonzero(np.diff(np.concatenate(([0], bad.astype(int), [0]))))
        return [(float(self.iload[a]), float(self.iload[b - 1])) for a, b in zip(edges[::2], edges[1::2])]


def load_grid(iunit, low, high, per_lsb=PER_LSB):
    if not 0 < low < high:
        raise ModelError(f"the load range must satisfy 0 < low < high, got {low} to {high}")
    if per_lsb < PER_LSB:
        raise ModelError(f"a sweep needs at least {PER_LSB} points per LSB step, got {per_lsb}")
    step = iunit / per_lsb
    count = int(np.ceil((high - low) / step)) + 1
    return np.linspace(low, high, count)


def sweep(plant, low=0.1e-3, high=2e-3, per_lsb=PER_LSB, **options):
    grid = load_grid(plant.iunit, low, high, per_lsb)
    return Sweep(simulate(plant, grid, **options), per_lsb)
