import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import decisions
from .numbers import UsageError, number
from .sizing import SizingError, load_design

ROOT = Path(__file__).resolve().parent.parent
PHASE = ROOT / "benches" / "cmp_noise_phase.sp"
DECK = ROOT / "benches" / "cmp_noise.sp"
OUTPUT = ROOT / "design" / "comparator_noise.toml"
HELD = ("p", "q", "outa", "outb")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
VCM = 0.8
OVERDRIVE = 5e-3
PHASE_STOP = 6e-9
POINTS = 24
# the latch's nmos have turned on once the outputs have left VDD by this much
TURN_ON = 0.05
GAIN_FREQUENCY = 1e6
WHITE_FREQUENCY = 1e9
FLICKER_FREQUENCY = 1e6
GAMMA = 2 / 3
NOISE_LINE = "noise v(dout) vref dec 10 1k 10g"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FIGURES = ("sigma_uv", "sigma_regen_uv", "t_int_ns", "t_regen_ns", "gm_ms", "white_nv", "gamma", "flicker_ratio",
           "flicker_uv", "window_uv", "hand_uv", "hand_ratio")


class NoiseError(RuntimeError):
    pass


# decks

def fill(template, fields):
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise NoiseError(f"{Path(template).name}: fields left unfilled: {', '.join(sorted(set(left)))}")
    return text


def trim_fields(bits):
    nets = [f"tr{k}" for k in range(bits + 1)]
    return {"trim_nets": " ".join(nets), "trim_lines": "\n".join(f"vt{k} {net} 0 0" for k, net in enumerate(nets))}


def hold_netlist(text, cell="cmp"):
    """The comparator's subcircuit alone, renamed cmp_hold, with p, q, outa and outb made ports."""
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        match = SUBCKT.match(line.strip())
        if match and match.group(1).lower() == cell:
            start = index
            break
    if start is None:
        raise NoiseError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].strip().lower().startswith(".ends")),
               None)
    if end is None:
        raise NoiseError(f"the subcircuit {cell} has no .ends")
    body = lines[start + 1:end]
    while body and body[0].startswith("+"):
        lines[start] += " " + body.pop(0)[1:].strip()
    ports = SUBCKT.match(lines[start].strip()).group(2).split()
    nets = {word.lower() for line in body if line.strip() and not line.startswith("*") for word in line.split()[1:]}
    for name in HELD:
        if name in (port.lower() for port in ports):
            raise NoiseError(f"{name} is already a port of {cell}")
        if name not in nets:
            raise NoiseError(f"the subcircuit {cell} has no net {name}")
    return "\n".join([f".subckt cmp_hold {' '.join(ports + list(HELD))}"] + body + [".ends", ""])


def phase_deck(header, netlist, bits):
    return fill(PHASE, {"header": header, "netlist": netlist, "vcm": f"{VCM:g}", "overdrive": f"{OVERDRIVE:g}",
                        "stop": f"{PHASE_STOP * 1e9:g}n"} | trim_fields(bits))


def noise_deck(header, netlist, bits, levels):
    steps = []
    for index, (p_level, out_level) in enumerate(levels):
        steps += [f"alter vp dc={p_level:.6f}", f"alter vq dc={p_level:.6f}", f"alter voa dc={out_level:.6f}",
                  f"alter vob dc={out_level:.6f}", NOISE_LINE, "setplot noise1", f"wrdata noise{index}.dat onoise_spectrum inoise_spectrum",
                  "destroy all"]
    return fill(DECK, {"header": header, "netlist": netlist, "vcm": f"{VCM:g}", "points": "\n".join(steps)}
                | trim_fields(bits))


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=1800)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    stopped = re.search(r"(timestep too small|simulation interrupted|^error)", log, re.IGNORECASE | re.MULTILINE)
    if done.returncode != 0 or stopped:
        reason = stopped.group(0) if stopped else f"exit code {done.returncode}"
        raise NoiseError(f"ngspice stopped on {name} ({reason}); see {path.with_suffix('.log')}")
    return log


# integration phase

def crossing_time(time, values, level, after, falling=True):
    """First time after a given time at which a waveform crosses a level, interpolated."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (falling and before > level >= now) or (not falling and before < level <= now):
            return float(time[index - 1] + (level - before) / (now - before) * (time[index] - time[index - 1]))
    return None


def phase_path(table, vdd, points=POINTS):
    """Start and end of the integration, the end of the linear phase, and the held levels of the frozen points.

    The integration starts when CLK crosses VDD / 2 and its linear part ends when the outputs' common mode has
    fallen TURN_ON below its peak, so that the latch's nmos conduct. The peak, not VDD, is the reference because
    the CLK edge lifts the outputs above VDD through the reset devices. The frozen points run on to the time at
    which the outputs have fallen as far as p and q had at that end, where the latch's pmos turn on."""
    time = decisions.column(table, "time")
    start = crossing_time(time, decisions.column(table, "v(clk)"), vdd / 2, 0.0, falling=False)
    if start is None:
        raise NoiseError("CLK never rises through VDD / 2")
    p_level = (decisions.column(table, "v(xdut.p)") + decisions.column(table, "v(xdut.q)")) / 2
    out_level = (decisions.column(table, "v(xdut.outa)") + decisions.column(table, "v(xdut.outb)")) / 2
    if abs(out_level[0] - vdd) > TURN_ON / 2 or abs(p_level[0] - vdd) > TURN_ON / 2:
        raise NoiseError(f"p, q, outa and outb start at {p_level[0]:.3f} V and {out_level[0]:.3f} V, not reset "
                         f"to VDD {vdd:g} V")
    peak = float(out_level[time >= start].max())
    on = crossing_time(time, out_level, peak - TURN_ON, start)
    if on is None:
        raise NoiseError(f"the outputs never fall {TURN_ON * 1e3:g} mV below their peak of {peak:.3f} V, so the "
                         f"latch never turns on")
    drop = vdd - float(np.interp(on, time, p_level))
    regen = crossing_time(time, out_level, peak - drop, on)
    if regen is None:
        raise NoiseError(f"the outputs never fall by {drop * 1e3:.0f} mV after the latch turns on")
    instants = np.linspace(start, regen, points)
    levels = list(zip(np.interp(instants, time, p_level), np.interp(instants, time, out_level)))
    return start, on, regen, instants, levels


# noise figures

def read_spectrum(path):
    """Frequency, output and input-referred noise density of a wrdata file of one noise analysis."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise NoiseError(f"{path.name} does not begin with the columns frequency, onoise_spectrum and "
                         f"inoise_spectrum")
    rows = []
    for number_, words in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path.name} line {number_} is garbled: {' '.join(words)!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path.name} line {number_} is garbled: {' '.join(words)!r}")
        rows.append(values)
    if len(rows) < 2:
        raise NoiseError(f"{path.name} holds {len(rows)} frequencies, fewer than 2")
    frequency, output, referred = np.array(rows).T
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path.name}: the frequencies do not rise from above 0")
    return frequency, output, referred


def at(frequency, values, where):
    if not frequency[0] <= where <= frequency[-1]:
        raise NoiseError(f"the spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not over {where:g} Hz")
    return float(np.exp(np.interp(math.log(where), np.log(frequency), np.log(values))))


def point_figures(frequency, output, referred):
    """Gain (A/V), white output noise (A^2/Hz) and the ratio of the noise at FLICKER_FREQUENCY to the white."""
    for name, values in (("onoise", output), ("inoise", referred)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise NoiseError(f"the {name} spectrum holds a value that is not positive")
    gain = at(frequency, output, GAIN_FREQUENCY) / at(frequency, referred, GAIN_FREQUENCY)
    white = at(frequency, output, WHITE_FREQUENCY) ** 2
    return gain, white, at(frequency, output, FLICKER_FREQUENCY) ** 2 / white


def excess_noise(frequency, output, gain, white, high, low=None):
    """Input-referred rms of the output noise above its white level between two frequencies (V)."""
    low = frequency[0] if low is None else low
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"the band {low:g} to {high:g} Hz lies outside the spectrum")
    inside = (frequency >= low) & (frequency <= high)
    excess = np.clip(np.asarray(output)[inside] ** 2 - white, 0, None)
    return math.sqrt(np.trapezoid(excess, frequency[inside])) / gain


def integrated_sigma(instants, gains, whites, end):
    """Input-referred sigma of the charge integrated from the first instant to the end.

    A white current of one-sided density S integrated over a time adds S/2 per second to the variance of the
    charge, while the input moves the charge by the integral of the gain."""
    instants, gains, whites = (np.asarray(values, dtype=float) for values in (instants, gains, whites))
    if not (len(instants) == len(gains) == len(whites) >= 2):
        raise NoiseError("the frozen points need at least two instants, each with a gain and a noise")
    if np.any(np.diff(instants) <= 0):
        raise NoiseError("the frozen points are not in time order")
    if not instants[0] < end <= instants[-1]:
        raise NoiseError(f"the end {end:g} s lies outside the frozen points")
    keep = instants < end
    time = np.append(instants[keep], end)
    charge = np.trapezoid(np.append(gains[keep], np.interp(end, instants, gains)), time)
    variance = np.trapezoid(np.append(whites[keep], np.interp(end, instants, whites)) / 2, time)
    if not charge > 0:
        raise NoiseError("the input moves no charge over the integration")
    return math.sqrt(variance) / charge


def hand_sigma(gm, duration, temp_c, gamma=GAMMA):
    """4 kT gamma / (gm T): the pair's thermal noise over an integration of T at a constant gm."""
    if not (gm > 0 and duration > 0):
        raise NoiseError(f"gm {gm!r} and integration time {duration!r} must be positive")
    return math.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * gamma / (gm * duration))


def gamma(white, gain, temp_c):
    """Excess noise factor of the pair, from the differential density 2 x 4kT gamma gm."""
    if not (white > 0 and gain > 0):
        raise NoiseError(f"the noise {white!r} and the gain {gain!r} must be positive")
    return white / (8 * BOLTZMANN * (temp_c + KELVIN) * gain)


def run(folder, header, netlist, vdd, temp_c, bits=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = bits or load_design(keys={"trim_bits": int})["trim_bits"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "hold.spice").write_text(hold_netlist(Path(netlist).read_text()))

    run_ngspice(phase_deck(header, netlist, bits), folder, "phase")
    start, on, regen, instants, levels = phase_path(decisions.read_wrdata(folder / "phase.dat"), vdd)

    run_ngspice(noise_deck(header, netlist, bits, levels), folder, "noise")
    gains, whites, flicker, spectra = [], [], [], []
    for index in range(len(levels)):
        spectra.append(read_spectrum(folder / f"noise{index}.dat"))
        gain, white, ratio = point_figures(*spectra[-1])
        gains.append(gain)
        whites.append(white)
        flicker.append(ratio)

    linear = instants <= on
    gm = float(np.mean(np.asarray(gains)[linear]))
    middle = len(levels) // 4
    sigma = integrated_sigma(instants, gains, whites, on)
    hand = hand_sigma(gm, on - start, temp_c)
    white_in = math.sqrt(whites[middle]) / gains[middle]
    report = [f"frozen point {index}: {instant * 1e9:.3f} ns, p {p_level:.3f} V, out {out_level:.3f} V, "
              f"gain {gain * 1e3:.3f} mS, white {math.sqrt(white) * 1e12:.3f} pA/rtHz, flicker at "
              f"{FLICKER_FREQUENCY:g} Hz {ratio:.2f}"
              for index, (instant, (p_level, out_level), gain, white, ratio)
              in enumerate(zip(instants, levels, gains, whites, flicker))]
    figures = {"sigma_uv": sigma * 1e6, "sigma_regen_uv": integrated_sigma(instants, gains, whites, regen) * 1e6,
               "t_int_ns": (on - start) * 1e9, "t_regen_ns": (regen - start) * 1e9, "gm_ms": gm * 1e3,
               "white_nv": white_in * 1e9, "gamma": gamma(whites[middle], gains[middle], temp_c),
               "flicker_ratio": flicker[middle],
               "flicker_uv": excess_noise(spectra[middle][0], spectra[middle][1], gains[middle], whites[middle],
                                          1 / (2 * (on - start))) * 1e6,
               "window_uv": white_in / math.sqrt(2 * (on - start)) * 1e6,
               "hand_uv": hand * 1e6, "hand_ratio": sigma / hand}
    return figures, report


# results of a signoff run

def corner_figures(text, corner):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = number(match.group(2), f"{corner} {match.group(1)}")
            except UsageError as error:
                raise NoiseError(str(error)) from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise NoiseError(f"{corner}: no figure {', '.join(missing)}")
    return found


def write(folder, corners, out=OUTPUT, commit="", command=""):
    lines = ["# generated by python3 -m dldo_sizer.cmpnoise --write from the noise bench's run folders",
             f"# run: {command} at {commit}" if commit else "# run: not named", ""]
    for corner in corners:
        log = Path(folder) / corner / "command.log"
        if not log.is_file():
            raise NoiseError(f"no run of the corner {corner} in {folder}")
        found = corner_figures(log.read_text(), corner)
        lines.append(f"[{corner}]")
        lines += [f"{name} = {found[name]:.4g}" for name in FIGURES]
        lines.append("")
    Path(out).write_text("\n".join(lines))
    return Path(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.cmpnoise",
                                     description="input-referred noise of the comparator, run by signoff")
    parser.add_argument("--write", metavar="FOLDER", help=f"write {OUTPUT.relative_to(ROOT)} from a run's folder")
    parser.add_argument("--corners", default="tt", help="corners for --write, with commas (default %(default)s)")
    parser.add_argument("--commit", default="", help="commit of the run, for the file's comment")
    parser.add_argument("--command", default="", help="command of the run, for the file's comment")
    args = parser.parse_args(argv)
    if args.write:
        try:
            path = write(args.write, [name for name in args.corners.split(",") if name], commit=args.commit,
                         command=args.command)
        except (NoiseError, decisions.DecisionError, OSError) as error:
            print(f"error: cmpnoise: {error}", file=sys.stderr)
            return 1
        print(f"cmpnoise: wrote {path}")
        return 0
    try:
        folder, header, netlist = (os.environ[key] for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        temp = number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    except KeyError as error:
        print(f"error: cmpnoise: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    except UsageError as error:
        print(f"error: cmpnoise: {error}", file=sys.stderr)
        return 2
    try:
        figures, report = run(folder, header, netlist, vdd, temp)
    except (NoiseError, decisions.DecisionError, SizingError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: cmpnoise: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
