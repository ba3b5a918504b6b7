import cmath
import math
from dataclasses import dataclass, field

BETA_RANGE = range(0, 6)
MODE_RANGE = range(1, 9)
PLANTS = ("table", "exact")
LOADS = ("resistive", "current")

# A phase closer than this to an end of (0, pi/M) is on the edge: computed as one sum, its rounding and not
# the loop would decide whether it lies inside, so it is computed apart from pi (phase_parts) and marked.
EDGE_RAD = 1e-9
# BASE of phase_parts this close to an edge is on it
BASE_SNAP = 1e-12


class AnalysisError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    iunit: float
    iload: float
    cl: float
    fs: float
    vds: float
    vout: float
    beta: int
    load: str = "resistive"

    def __post_init__(self):
        check_loop(self)

    @property
    def ts(self):
        return 1.0 / self.fs

    @property
    def r_pass(self):
        return self.vds / self.iload

    @property
    def r_load(self):
        if self.load == "current":
            return math.inf
        return self.vout / self.iload

    @property
    def r_eff(self):
        if math.isinf(self.r_load):
            return self.r_pass
        return self.r_load * self.r_pass / (self.r_load + self.r_pass)

    @property
    def tau(self):
        return self.r_eff * self.cl

    @property
    def pole(self):
        return math.exp(-self.ts / self.tau)


@dataclass(frozen=True)
class Mode:
    mode: int
    phi: float
    amplitude: float
    margin: float = math.inf
    edge: bool = False


@dataclass
class Point:
    loop: Loop
    plant: str
    modes: list = field(default_factory=list)

    @property
    def tau_over_ts(self):
        return self.loop.tau / self.loop.ts

    def mode_numbers(self):
        return [m.mode for m in self.modes]


def check_loop(loop):
    if isinstance(loop.beta, bool) or not isinstance(loop.beta, int):
        raise AnalysisError(f"beta must be an integer from 0 to 5, got {loop.beta!r}")
    if loop.beta not in BETA_RANGE:
        raise AnalysisError(f"beta must be an integer from 0 to 5, got {loop.beta}")
    for name in ("iunit", "iload", "cl", "fs", "vds", "vout"):
        value = getattr(loop, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AnalysisError(f"{name} must be a finite number, got {value!r}")
        if value <= 0:
            raise AnalysisError(f"{name} must be positive, got {value:g}")
    if loop.load not in LOADS:
        raise AnalysisError(f"load must be one of {', '.join(LOADS)}, got {loop.load!r}")


# equation (1)
def shift_register(z):
    return 1.0 / (z - 1.0)


# equation (9)
def shift_register_aux(z, beta):
    return shift_register(z) + beta / 2.0


# equation (2)
def plant(z, loop):
    a = loop.pole
    return loop.iunit * loop.r_eff * (1.0 - a) / (z - a)


# equation (3), with S'(z) in place of S(z)
def loop_response(z, loop):
    return shift_register_aux(z, loop.beta) * plant(z, loop)


def lco_frequency(mode):
    return math.pi / mode


def sine_sum(mode):
    return sum(math.sin(math.pi / (2 * mode) + m * math.pi / mode) for m in range(mode))


# equation (5); the 1/T_S of the impulse-sampled output is left out because (2) already holds the hold
def comparator_df(amplitude, phi, mode):
    magnitude = 2.0 * sine_sum(mode) / (mode * amplitude)
    return cmath.rect(magnitude, math.pi / (2 * mode) - phi)


# Table I
def theta_n(phi, mode):
    return math.pi / (2 * mode) - phi


def theta_s(mode):
    return -math.pi / 2 - math.pi / (2 * mode)


def theta_p_table(mode, loop):
    return -math.atan(math.pi * loop.tau / (mode * loop.ts)) - math.pi / (2 * mode)


def theta_p_exact(mode, loop):
    return cmath.phase(plant(cmath.exp(1j * lco_frequency(mode)), loop))


# equation (10) in the quadrant-correct form; as printed it divides by zero at beta = 1 and is off by pi below it
def theta_s_aux(mode, beta):
    half = math.pi / (2 * mode)
    return math.atan2(-math.cos(half), (beta - 1) * math.sin(half))


def s_aux_magnitude(mode, beta):
    return abs(shift_register_aux(cmath.exp(1j * lco_frequency(mode)), beta))


def plant_magnitude(mode, loop):
    return abs(plant(cmath.exp(1j * lco_frequency(mode)), loop))


# equation (7) with theta_S' in place of theta_S; (7) itself is beta = 0 and (11) is beta = 1
def steady_phase(mode, loop, plant_form="table"):
    if plant_form == "table":
        theta_p = theta_p_table(mode, loop)
    elif plant_form == "exact":
        theta_p = theta_p_exact(mode, loop)
    else:
        raise AnalysisError(f"plant must be one of {', '.join(PLANTS)}, got {plant_form!r}")
    phi = math.pi / (2 * mode) + theta_s_aux(mode, loop.beta) + theta_p + math.pi
    return phi - 2 * math.pi * math.floor(phi / (2 * math.pi))


def phi_lco_eq7(mode, loop):
    return math.pi / 2 - math.pi / (2 * mode) - math.atan(math.pi * loop.tau / (mode * loop.ts))


def phi_lco_eq11(mode, loop):
    return math.pi / 2 - math.atan(math.pi * loop.tau / (mode * loop.ts))


# magnitude part of condition (6)
def amplitude(mode, loop):
    return 2.0 * sine_sum(mode) * s_aux_magnitude(mode, loop.beta) * plant_magnitude(mode, loop) / mode


def phase_parts(mode, loop, plant_form="table"):
    """phi of (7) as BASE - DELTA: BASE does not depend on the plant's pole and DELTA >= 0 is small at a fast plant.

    Table form: BASE = pi + theta_S', DELTA = atan(pi tau / (M T_S)). Exact form: BASE = pi - pi/(2M) + theta_S',
    DELTA = arg(1 - a exp(-j pi / M)), from arg(z - a) = pi/M + DELTA. Split so, a phase that ends on an edge of
    (0, pi/M) keeps the sign of its margin where a = exp(-T_S / tau) is far below the rounding of pi.
    """
    if plant_form == "table":
        base = math.pi + theta_s_aux(mode, loop.beta)
        delta = math.atan(math.pi * loop.tau / (mode * loop.ts))
    elif plant_form == "exact":
        base = math.pi - math.pi / (2 * mode) + theta_s_aux(mode, loop.beta)
        a = loop.pole
        sine = 0.0 if mode == 1 else math.sin(math.pi / mode)
        delta = math.atan2(a * sine, 1.0 - a * math.cos(math.pi / mode))
    else:
        raise AnalysisError(f"plant must be one of {', '.join(PLANTS)}, got {plant_form!r}")
    base -= 2 * math.pi * math.floor((base + BASE_SNAP) / (2 * math.pi))
    # BASE is a sum of fractions of pi and of theta_S'; where it lands on an edge, it does so exactly
    for edge in (0.0, math.pi / mode):
        if abs(base - edge) < BASE_SNAP:
            base = edge
    return base, delta


def solve_mode(mode, loop, plant_form="table"):
    base, delta = phase_parts(mode, loop, plant_form)
    lower, upper = base - delta, (math.pi / mode - base) + delta
    # DELTA > 0 for every tau > 0, even where it underflows to 0: a BASE on the lower edge puts phi outside and
    # one on the upper edge puts it inside, at every load
    if base == 0.0 or not lower > 0.0:
        return None
    if not (upper > 0.0 or base == math.pi / mode):
        return None
    margin = min(lower, upper)
    edge = margin < EDGE_RAD
    value = amplitude(mode, loop)

    # S'(z) vanishes at beta = 1 and M = 1, so no oscillation can build up there
    if value <= 1e-12 * loop.iunit * loop.r_eff:
        return None
    return Mode(mode, lower, value, margin, edge)


def analyze(loop, plant_form="table", modes=MODE_RANGE):
    if plant_form not in PLANTS:
        raise AnalysisError(f"plant must be one of {', '.join(PLANTS)}, got {plant_form!r}")
    point = Point(loop, plant_form)
    for mode in modes:
        found = solve_mode(mode, loop, plant_form)
        if found is not None:
            point.modes.append(found)
    return point


def residual(point_mode, loop, plant_form="table"):
    z = cmath.exp(1j * lco_frequency(point_mode.mode))
    n = comparator_df(point_mode.amplitude, point_mode.phi, point_mode.mode)
    if plant_form == "exact":
        return n * loop_response(z, loop) + 1.0
    gain = abs(n) * s_aux_magnitude(point_mode.mode, loop.beta) * plant_magnitude(point_mode.mode, loop)
    phase = (theta_n(point_mode.phi, point_mode.mode) + theta_s_aux(point_mode.mode, loop.beta)
             + theta_p_table(point_mode.mode, loop))
    return cmath.rect(gain, phase) + 1.0
