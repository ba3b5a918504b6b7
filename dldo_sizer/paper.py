import math
from pathlib import Path

from .df import BETA_RANGE, EDGE_RAD, Loop, analyze

# Conditions of Sections II and III of "Limit Cycle Oscillation Reduction for Digital Low
# Dropout Regulators": 1 nF, VIN 0.6 V, VREF 0.5 V, 1 MHz over 1 to 20 mA, and 1 to 256 MHz at 1 mA.
CL = 1e-9
VIN = 0.6
VREF = 0.5
VDS = VIN - VREF
FS = 1e6
LOAD_RANGE = (1e-3, 20e-3)
FS_RANGE = (1e6, 256e6)
FS_LOAD = 1e-3

# The paper gives no unit current. Section III states a largest LCO amplitude of 11 mV at 1 mA
# with beta = 2 (Fig. 5(b)). There tau / T_S = 0.083, so mode 1 has the amplitude
# I_UNIT * R_eff * (1 - a) / (1 + a) with R_eff = 83.3 ohm, which gives I_UNIT = 132 uA.
AMPLITUDE_BETA2_1MA = 11e-3


def unit_current():
    probe = paper_loop(1.0, FS_LOAD, 2)
    a = probe.pole
    return AMPLITUDE_BETA2_1MA / (probe.r_eff * (1 - a) / (1 + a))


def paper_loop(iunit, iload, beta, fs=FS):
    return Loop(iunit=iunit, iload=iload, cl=CL, fs=fs, vds=VDS, vout=VREF, beta=beta)


def loads(count=20):
    low, high = LOAD_RANGE
    return [low + (high - low) * k / (count - 1) for k in range(count)]


def frequencies(count=64):
    low, high = FS_RANGE
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


def load_map(beta, plant="table", count=20, iunit=None):
    iunit = unit_current() if iunit is None else iunit
    return [analyze(paper_loop(iunit, iload, beta), plant) for iload in loads(count)]


def frequency_map(beta, plant="table", count=64, iunit=None):
    iunit = unit_current() if iunit is None else iunit
    return [analyze(paper_loop(iunit, FS_LOAD, beta, fs), plant) for fs in frequencies(count)]


def summary(points):
    seen = sorted({m for point in points for m in point.mode_numbers()})
    always = sorted(set.intersection(*(set(point.mode_numbers()) for point in points))) if points else []
    return seen, always


def report(plant="table"):
    lines = [f"unit current {unit_current() * 1e6:.1f} uA, C_L 1 nF, VIN 0.6 V, VREF 0.5 V, plant phase: {plant}"]
    lines.append("")
    lines.append("1 MHz, 1 to 20 mA")
    lines.append("beta  modes seen  modes at every load  largest amplitude (mV peak to peak)")
    for beta in BETA_RANGE:
        points = load_map(beta, plant)
        seen, always = summary(points)
        largest = max((m.amplitude for point in points for m in point.modes), default=math.nan)
        lines.append(f"{beta:4d}  {_modes(seen):10s}  {_modes(always):19s}  {largest * 1e3:.1f}")
    lines.append("")
    lines.append("1 mA, 1 to 256 MHz")
    lines.append("beta  modes seen  modes at every F_S")
    for beta in BETA_RANGE:
        seen, always = summary(frequency_map(beta, plant))
        lines.append(f"{beta:4d}  {_modes(seen):10s}  {_modes(always)}")
    return "\n".join(lines)


def _modes(numbers):
    return ",".join(str(n) for n in numbers) if numbers else "none"


def plot_maps(folder, plant="table"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def draw(points, xs, xlabel, title, name, log=False):
        fig, axis = plt.subplots(figsize=(6, 3.5))
        _scatter(axis, xs, points)
        if log:
            axis.set_xscale("log", base=2)
        axis.set_xlabel(xlabel)
        axis.set_title(title)
        path = folder / name
        fig.savefig(path, dpi=100, bbox_inches="tight")
        plt.close(fig)
        return path

    # mode map over F_S, as Fig. 3
    points = frequency_map(0, plant)
    written = [draw(points, [p.loop.fs / 1e6 for p in points], "F_S (MHz)", f"beta = 0, 1 mA, 1 nF, {plant} phase",
                    f"paper_modes_fs_{plant}.png", log=True)]

    # mode maps over load, as Fig. 5
    for beta in (0, 2):
        points = load_map(beta, plant)
        written.append(draw(points, [p.loop.iload * 1e3 for p in points], "load current (mA)",
                            f"beta = {beta}, 1 MHz, 1 nF, {plant} phase", f"paper_modes_load_beta{beta}_{plant}.png"))
    return written


def _scatter(axis, xs, points):
    # a mode whose phase lies on the edge of (0, pi/M) is drawn hollow, at every load where it is on the edge
    x, y, c, edge = [], [], [], []
    for value, point in zip(xs, points):
        for mode in point.modes:
            x.append(value)
            y.append(mode.mode)
            c.append(mode.amplitude * 1e3)
            edge.append(mode.edge)
    inner = [k for k, on_edge in enumerate(edge) if not on_edge]
    rim = [k for k, on_edge in enumerate(edge) if on_edge]
    low, high = (min(c), max(c)) if c else (0.0, 1.0)
    marks = axis.scatter([x[k] for k in inner], [y[k] for k in inner], c=[c[k] for k in inner], marker="s", s=30,
                         cmap="viridis", vmin=low, vmax=high)
    if rim:
        axis.scatter([x[k] for k in rim], [y[k] for k in rim], marker="s", s=30, facecolors="none",
                     edgecolors="k", linewidths=0.8, label=f"phi within {EDGE_RAD:g} rad of an edge")
        axis.legend(fontsize=7, loc="upper right")
    axis.figure.colorbar(marks, ax=axis, label="amplitude (mV peak to peak)")
    axis.set_ylabel("possible mode M")
    axis.set_yticks(range(1, 9))
    axis.set_ylim(0.5, 8.5)
