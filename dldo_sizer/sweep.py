from dataclasses import dataclass, field

import numpy as np

from .sampled import ModelError, simulate

PER_STEP = 20
BISECTIONS = 12


@dataclass
class Gap:
    """Loads between the last mode-1 orbit of one code and the first of the next, found by bisection."""
    low: float
    high: float
    found: bool
    ripple: float = 0.0

    @property
    def width(self):
        return self.high - self.low


@dataclass
class Sweep:
    result: object
    per_step: float
    unit_current: float
    gaps: list = field(default_factory=list)
    bisections: int = BISECTIONS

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

    def bad_runs(self):
        """Runs of grid loads off mode 1, as (first, last) load pairs."""
        bad = ~self.good
        edges = np.flatnonzero(np.diff(np.concatenate(([0], bad.astype(int), [0]))))
        return [(float(self.iload[a]), float(self.iload[b - 1])) for a, b in zip(edges[::2], edges[1::2])]

    @property
    def gaps_found(self):
        return [gap for gap in self.gaps if gap.found]

    @property
    def widest_gap(self):
        """Widest gap as a fraction of one fine unit's current; a bracket that never met its gap bounds it."""
        return max((gap.width for gap in self.gaps), default=0.0) / self.unit_current

    @property
    def gap_share(self):
        span = float(self.iload[-1] - self.iload[0])
        return sum(gap.width for gap in self.gaps_found) / span if span > 0 else 0.0

    @property
    def resolution(self):
        return float(self.iload[1] - self.iload[0]) / 2 ** self.bisections / self.unit_current if self.iload.size > 1 else 0.0


def load_grid(unit_current, low, high, per_step=PER_STEP):
    if not 0 < low < high:
        raise ModelError(f"the load range must satisfy 0 < low < high, got {low} to {high}")
    if per_step < PER_STEP:
        raise ModelError(f"a sweep needs at least {PER_STEP} points per unit step, got {per_step}")
    step = unit_current / per_step
    count = int(np.ceil((high - low) / step)) + 1
    return np.linspace(low, high, count)


def _classes(result):
    good = (result.modes == 1) & result.regulated
    return np.where(good, result.code_min, -1)


def bisect_gaps(plant, grid, classes, options, limit=None, bisections=BISECTIONS):
    """Find the edges of every mode-1 gap between neighbouring grid loads.

    Each pair of neighbours whose mode-1 orbits sit on different codes, or that holds a load off mode 1, is a
    bracket. The bracket shrinks towards the gap until a probe lands off mode 1, and then both edges are
    bisected. A bracket whose probes never leave mode 1 is reported with found = False and the last bracket
    as an upper bound of the gap's width.
    """
    limit = grid[-1] if limit is None else limit
    pairs = [k for k in range(grid.size - 1)
             if min(classes[k], classes[k + 1]) < 0 or (classes[k] != classes[k + 1] and grid[k + 1] <= limit)]
    if not pairs:
        return []
    low = grid[pairs].copy()
    high = grid[[k + 1 for k in pairs]].copy()
    low_class = classes[pairs].copy()
    high_class = classes[[k + 1 for k in pairs]].copy()
    inside = np.full(low.size, np.nan)
    inside_ripple = np.zeros(low.size)

    # bracket around a gap point: both ends in mode 1 on different codes
    searching = (low_class >= 0) & (high_class >= 0)
    inside[low_class < 0] = low[low_class < 0]
    inside[(high_class < 0) & (low_class >= 0)] = high[(high_class < 0) & (low_class >= 0)]
    for _ in range(bisections):
        active = np.flatnonzero(searching)
        if not active.size:
            break
        middle = (low[active] + high[active]) / 2
        result = simulate(plant, middle, **options)
        found = _classes(result)
        for k, index in enumerate(active):
            if found[k] < 0:
                inside[index], inside_ripple[index] = middle[k], result.ripple[k]
                searching[index] = False
            elif found[k] == low_class[index]:
                low[index] = middle[k]
            else:
                high[index] = middle[k]

    # edges of each gap point
    located = np.flatnonzero(~np.isnan(inside))
    left_low, left_high = low[located].copy(), inside[located].copy()
    right_low, right_high = inside[located].copy(), high[located].copy()
    for _ in range(bisections):
        if not located.size:
            break
        left = (left_low + left_high) / 2
        right = (right_low + right_high) / 2
        result = simulate(plant, np.concatenate((left, right)), **options)
        found = _classes(result)
        left_good, right_good = found[:located.size] >= 0, found[located.size:] >= 0
        left_low = np.where(left_good, left, left_low)
        left_high = np.where(left_good, left_high, left)
        right_high = np.where(right_good, right, right_high)
        right_low = np.where(right_good, right_low, right)

    gaps = []
    for k in range(low.size):
        if np.isnan(inside[k]):
            gaps.append(Gap(float(low[k]), float(high[k]), False))
    for k, index in enumerate(located):
        gaps.append(Gap(float(left_low[k]), float(right_high[k]), True, float(inside_ripple[index])))
    return sorted(gaps, key=lambda gap: gap.low)


def sweep(plant, low=0.1e-3, high=2e-3, per_step=PER_STEP, gaps=False, gap_span=None, bisections=BISECTIONS,
          **options):
    unit_current = float(plant.unit.at(plant.vref)[0])
    grid = load_grid(unit_current, low, high, per_step)
    result = simulate(plant, grid, **options)
    limit = None if gap_span is None else low + gap_span
    found = bisect_gaps(plant, grid, _classes(result), options, limit, bisections) if gaps else []
    return Sweep(result, per_step, unit_current, found, bisections)
