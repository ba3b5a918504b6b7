import math
from pathlib import Path

import numpy as np
import pytest

from dldo_sizer import cmpnoise as noise
from dldo_sizer.cmpnoise import NoiseError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8

CELL = """* small comparator
.subckt cmp CLK VREF VFB UP UPB VDD VSS
X0 p VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
X1 q VFB tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
X2 outa outb p VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X3 outb outa q VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
.ends
"""


# held copy of the cell

def test_hold_netlist_adds_the_held_ports():
    text = noise.hold_netlist(CELL)
    lines = text.splitlines()
    assert lines[0] == ".subckt cmp_hold CLK VREF VFB UP UPB VDD VSS p q outa outb"
    assert lines[-1] == ".ends"
    assert sum(line.startswith("X") for line in lines) == 4


def test_hold_netlist_joins_continued_port_lines():
    text = noise.hold_netlist(CELL.replace("UP UPB VDD VSS", "UP UPB\n+ VDD VSS"))
    assert text.splitlines()[0].endswith("UPB VDD VSS p q outa outb")


@pytest.mark.parametrize("cell, reason", [
    (CELL.replace(".subckt cmp ", ".subckt other "), "no subcircuit cmp"),
    (CELL.replace(".ends", ""), "no .ends"),
    (CELL.replace("X0 p ", "X0 r ").replace("outa outb p ", "outa outb r "), "no net p"),
    (CELL.replace("VDD VSS\n", "VDD VSS p\n", 1), "already a port"),
])
def test_hold_netlist_fails(cell, reason):
    with pytest.raises(NoiseError, match=reason):
        noise.hold_netlist(cell)


# integration phase

def phase_table(drop_out=2.0, reset=VDD, peak=0.15):
    """CLK rises at 0.2 ns, the outputs kick up by peak and fall by drop_out over 1 ns from 0.5 ns, and p and q
    fall 2 V/ns from 0.25 ns."""
    time = np.linspace(0, 3e-9, 3001)
    clock = np.clip((time - 0.2e-9) / 0.1e-9, 0, 1) * VDD
    p_level = np.where(time < 0.25e-9, reset, np.maximum(reset - (time - 0.25e-9) * 2e9, 0.0))
    kick = peak * np.clip((time - 0.2e-9) / 0.1e-9, 0, 1)
    fall = np.clip((time - 0.5e-9) / 1e-9, 0, 1) * drop_out
    out_level = reset + kick - fall
    return {"time": time, "v(clk)": clock, "v(xdut.p)": p_level + 0.01, "v(xdut.q)": p_level - 0.01,
            "v(xdut.outa)": out_level + 0.002, "v(xdut.outb)": out_level - 0.002}


def test_phase_path_by_hand():
    start, on, regen, instants, levels = noise.phase_path(phase_table(), VDD, points=5)
    assert start == pytest.approx(0.25e-9, abs=1e-12)
    # the outputs fall 50 mV below their peak at 0.525 ns, p has then fallen 0.55 V, and the outputs as far at 0.775 ns
    assert on == pytest.approx(0.525e-9, abs=2e-12)
    assert regen == pytest.approx(0.775e-9, abs=2e-12)
    assert instants[0] == start and instants[-1] == regen and len(levels) == 5
    assert levels[0][0] == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("drop_out, reason", [(0.051, "never fall by"), (0.049, "never fall 50 mV")])
def test_latch_turn_on_limit(drop_out, reason):
    # just past 50 mV the latch turns on and the search moves on to the pmos
    with pytest.raises(NoiseError, match=reason):
        noise.phase_path(phase_table(drop_out=drop_out), VDD, points=3)


@pytest.mark.parametrize("reset, passes", [(VDD - 0.024, True), (VDD - 0.026, False)])
def test_reset_level_limit(reset, passes):
    table = phase_table(reset=reset, drop_out=1.5)
    if passes:
        noise.phase_path(table, VDD, points=3)
        return
    with pytest.raises(NoiseError, match="not reset"):
        noise.phase_path(table, VDD, points=3)


def test_phase_path_without_clock_fails():
    table = phase_table()
    table["v(clk)"] = np.zeros_like(table["time"])
    with pytest.raises(NoiseError, match="CLK never rises"):
        noise.phase_path(table, VDD)


# spectra

def test_read_spectrum_of_a_run():
    frequency, output, referred = noise.read_spectrum(CASES / "cmp_noise_spectrum.dat")
    assert len(frequency) == 71 and frequency[0] == 1e3 and frequency[-1] == pytest.approx(1e10)
    gain, white, flicker = noise.point_figures(frequency, output, referred)
    # frozen point 8 of the tt run on e024d18: 0.894 mS and 7.023 pA/rtHz, flicker 1.14 at 1 MHz
    assert gain == pytest.approx(0.894e-3, rel=2e-3)
    assert math.sqrt(white) == pytest.approx(7.023e-12, rel=2e-3)
    assert flicker == pytest.approx(1.14, abs=0.01)


def test_flicker_of_a_run():
    frequency, output, referred = noise.read_spectrum(CASES / "cmp_noise_spectrum.dat")
    gain, white, _ = noise.point_figures(frequency, output, referred)
    whole = noise.excess_noise(frequency, output, gain, white, 1.34e9)
    assert 5e-6 < whole < 20e-6
    assert noise.excess_noise(frequency, output, gain, white, 1.34e9, low=1e5) < whole


def test_excess_noise_of_a_flat_spectrum_is_zero():
    frequency = np.logspace(3, 10, 8)
    assert noise.excess_noise(frequency, np.full(8, 7e-12), 1e-3, 49e-24, 1e9) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(1e3, 2e10), (1e2, 1e9), (1e9, 1e9)])
def test_excess_noise_outside_the_spectrum_fails(low, high):
    frequency = np.logspace(3, 10, 8)
    with pytest.raises(NoiseError, match="outside"):
        noise.excess_noise(frequency, np.full(8, 7e-12), 1e-3, 49e-24, high, low=low)


@pytest.mark.parametrize("name, reason", [("cmp_noise_spectrum_garbled.dat", "line 20 is garbled"),
                                          ("cmp_noise_spectrum_missing.dat", "missing")])
def test_read_spectrum_fails(name, reason):
    with pytest.raises(NoiseError, match=reason):
        noise.read_spectrum(CASES / name)


def test_read_spectrum_fails_on_other_columns(tmp_path):
    path = tmp_path / "other.dat"
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-10\n 1e4 1e-11\n")
    with pytest.raises(NoiseError, match="columns"):
        noise.read_spectrum(path)


def test_read_spectrum_fails_on_falling_frequency(tmp_path):
    path = tmp_path / "falling.dat"
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n 1e4 1e-10 1e-7\n 1e3 1e-11 1e-8\n")
    with pytest.raises(NoiseError, match="do not rise"):
        noise.read_spectrum(path)


def test_spectrum_that_misses_the_white_frequency_fails():
    frequency = np.array([1e3, 1e6, 1e8])
    with pytest.raises(NoiseError, match="not over"):
        noise.point_figures(frequency, np.full(3, 1e-11), np.full(3, 1e-8))


def test_spectrum_with_a_zero_fails():
    frequency = np.array([1e3, 1e6, 1e10])
    with pytest.raises(NoiseError, match="not positive"):
        noise.point_figures(frequency, np.array([1e-11, 0.0, 1e-11]), np.full(3, 1e-8))


# integration

def test_integrated_sigma_at_constant_gain_is_the_window():
    # S/2 per second over T against gm T: sqrt(S / (2 T)) / gm
    instants = np.linspace(0, 0.4e-9, 9)
    sigma = noise.integrated_sigma(instants, np.full(9, 0.9e-3), np.full(9, 4.9e-23), 0.4e-9)
    assert sigma == pytest.approx(math.sqrt(4.9e-23 / 0.8e-9) / 0.9e-3, rel=1e-9)


def test_integrated_sigma_stops_at_the_end():
    instants = np.linspace(0, 1e-9, 11)
    whole = noise.integrated_sigma(instants, np.ones(11), np.ones(11), 1e-9)
    half = noise.integrated_sigma(instants, np.ones(11), np.ones(11), 0.45e-9)
    assert half / whole == pytest.approx(math.sqrt(1 / 0.45), rel=1e-9)


@pytest.mark.parametrize("instants, end, reason", [
    ([0, 2e-9, 1e-9], 1e-9, "not in time order"),
    ([0, 1e-9, 2e-9], 2.001e-9, "outside"),
    ([0, 1e-9, 2e-9], 0.0, "outside"),
    ([0], 0.0, "at least two"),
])
def test_integrated_sigma_fails(instants, end, reason):
    count = len(instants)
    with pytest.raises(NoiseError, match=reason):
        noise.integrated_sigma(instants, np.ones(count), np.ones(count), end)


def test_hand_sigma_by_hand():
    # 4 kT gamma / (gm T) at 27 C: 4 x 4.1419e-21 x 2/3 / (0.9 mS x 0.374 ns)
    assert noise.hand_sigma(0.9e-3, 0.374e-9, 27) == pytest.approx(181.2e-6, rel=1e-3)


@pytest.mark.parametrize("gm, duration", [(0.0, 1e-9), (1e-3, -1e-9)])
def test_hand_sigma_fails(gm, duration):
    with pytest.raises(NoiseError):
        noise.hand_sigma(gm, duration, 27)


def test_gamma_inverts_the_density():
    white = 8 * noise.BOLTZMANN * 300.15 * 1.5 * 0.9e-3
    assert noise.gamma(white, 0.9e-3, 27) == pytest.approx(1.5)


# results file

LOG = "\n".join(f"{name} = {value}" for name, value in zip(noise.FIGURES, range(1, 20))) + "\n"


def test_write_reads_each_corner(tmp_path):
    for corner in ("tt", "slow_cold"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text("frozen point 0: ...\n" + LOG)
    out = noise.write(tmp_path, ["tt", "slow_cold"], out=tmp_path / "noise.toml", commit="abc1234", command="x")
    text = out.read_text()
    assert "[slow_cold]" in text and "sigma_uv = 1\n" in text and "at abc1234" in text


def test_write_fails_on_a_missing_corner(tmp_path):
    with pytest.raises(NoiseError, match="no run of the corner fast_hot"):
        noise.write(tmp_path, ["fast_hot"], out=tmp_path / "noise.toml")


@pytest.mark.parametrize("text, reason", [(LOG.replace("gamma = ", "gama = "), "no figure gamma"),
                                          (LOG.replace("= 1\n", "= 1x\n"), "not a number")])
def test_corner_figures_fail(text, reason):
    with pytest.raises(NoiseError, match=reason):
        noise.corner_figures(text, "tt")
