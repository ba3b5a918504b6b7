import cmath
import io
import json
import math

import pytest

from dldo_sizer import cli, df, paper


def loop_at(iload=1e-3, beta=2, cl=1e-9, fs=1e6, iunit=132e-6, vds=0.1, vout=0.5, load="resistive"):
    return df.Loop(iunit=iunit, iload=iload, cl=cl, fs=fs, vds=vds, vout=vout, beta=beta, load=load)


def dense_loads(count=400):
    low, high = paper.LOAD_RANGE
    return [low + (high - low) * k / (count - 1) for k in range(count)]


def paper_modes(beta, plant="table"):
    iunit = paper.unit_current()
    return [df.analyze(paper.paper_loop(iunit, iload, beta), plant).mode_numbers() for iload in dense_loads()]


# paper's qualitative results, Table I form

def test_beta0_never_allows_mode1():
    for modes in paper_modes(0):
        assert modes and 1 not in modes


def test_beta1_gives_mode2_and_not_mode1():
    for modes in paper_modes(1):
        assert modes == [2]


def test_beta2_gives_mode1():
    for modes in paper_modes(2):
        assert modes == [1]


def test_larger_beta_keeps_mode1_with_larger_amplitude():
    amplitudes = []
    for beta in range(2, 6):
        point = df.analyze(loop_at(beta=beta))
        assert point.mode_numbers() == [1]
        amplitudes.append(point.modes[0].amplitude)
    assert amplitudes == sorted(amplitudes)
    assert amplitudes[3] == pytest.approx(4 * amplitudes[0], rel=1e-9)


# exact plant phase

def test_exact_form_allows_mode2_for_beta2_at_paper_point():
    loop = loop_at(iload=1e-3, beta=2)
    point = df.analyze(loop, "exact")
    assert 2 in point.mode_numbers()
    assert 2 not in df.analyze(loop, "table").mode_numbers()
    phi2 = [m.phi for m in point.modes if m.mode == 2][0]
    assert phi2 == pytest.approx(math.pi / 2 - math.atan(loop.pole), abs=1e-12)


def test_exact_form_mode2_phase_inside_interval_at_slow_plant():
    loop = loop_at(iload=1e-3, beta=2, cl=20e-9)
    phi = df.steady_phase(2, loop, "exact")
    assert 0 < phi < math.pi / 2
    assert phi == pytest.approx(math.pi / 2 - math.atan(loop.pole), abs=1e-12)


# equations (7), (10) and (11)

@pytest.mark.parametrize("mode", range(1, 9))
def test_eq10_quadrant_matches_direct_phase(mode):
    z = cmath.exp(1j * math.pi / mode)
    for beta in (0, 1, 2, 5):
        direct = cmath.phase(df.shift_register_aux(z, beta))
        assert df.theta_s_aux(mode, beta) == pytest.approx(direct, abs=1e-12)


def test_eq10_limits():
    assert df.theta_s_aux(3, 0) == pytest.approx(df.theta_s(3), abs=1e-12)
    for mode in range(1, 9):
        assert df.theta_s_aux(mode, 1) == pytest.approx(-math.pi / 2, abs=1e-12)
    assert df.theta_s_aux(1, 2) == pytest.approx(0.0, abs=1e-12)
    assert df.theta_s_aux(1, 5) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("mode", range(2, 9))
def test_phase_matches_eq7_and_eq11(mode):
    loop0 = loop_at(beta=0, iload=3e-3)
    loop1 = loop_at(beta=1, iload=3e-3)
    assert df.steady_phase(mode, loop0) == pytest.approx(df.phi_lco_eq7(mode, loop0) % (2 * math.pi), abs=1e-12)
    assert df.steady_phase(mode, loop1) == pytest.approx(df.phi_lco_eq11(mode, loop1), abs=1e-12)


@pytest.mark.parametrize("plant", df.PLANTS)
def test_every_solution_meets_condition6(plant):
    for beta in range(6):
        for iload in (1e-3, 4e-3, 17e-3):
            loop = loop_at(beta=beta, iload=iload, cl=5e-9)
            for mode in df.analyze(loop, plant).modes:
                assert abs(df.residual(mode, loop, plant)) < 1e-9


# phase interval, just inside and just past its edge

def test_mode3_edge_for_beta1():
    edge = 3 * math.tan(math.pi / 6) / math.pi
    fs = 1e6
    r_eff = 0.5 * 0.1 / (0.5 + 0.1) / 1e-3
    below = loop_at(beta=1, cl=0.999 * edge / (fs * r_eff))
    above = loop_at(beta=1, cl=1.001 * edge / (fs * r_eff))
    assert 3 not in df.analyze(below).mode_numbers()
    assert 3 in df.analyze(above).mode_numbers()


def test_beta1_mode1_has_no_amplitude():
    loop = loop_at(beta=1)
    assert 0 < df.steady_phase(1, loop) < math.pi
    assert df.solve_mode(1, loop) is None


# amplitude against a hand calculation

def test_mode1_amplitude_hand_calculation():
    # 100 uA unit, 1 mA into 0.5 V with 0.1 V drop: R_eff = 500 || 100 = 83.33 ohm, tau = 83 ps << 1 us
    loop = loop_at(iunit=100e-6, iload=1e-3, cl=1e-12, fs=1e6, beta=2)
    mode = df.analyze(loop).modes[0]
    assert mode.mode == 1
    assert mode.amplitude == pytest.approx(8.333e-3, rel=1e-3)
    three = df.analyze(loop_at(iunit=100e-6, iload=1e-3, cl=1e-12, fs=1e6, beta=3)).modes[0]
    assert three.amplitude == pytest.approx(16.67e-3, rel=1e-3)


def test_current_sink_load_uses_pass_resistance():
    loop = loop_at(iunit=100e-6, iload=1e-3, cl=1e-12, beta=2, load="current")
    assert loop.r_eff == pytest.approx(100.0)
    assert df.analyze(loop).modes[0].amplitude == pytest.approx(10e-3, rel=1e-3)


def test_paper_unit_current():
    assert paper.unit_current() == pytest.approx(132e-6, rel=0.01)


# command line

def run(argv):
    out = io.StringIO()
    code = cli.main(argv, out)
    return code, out.getvalue()


BASE = ["analyze", "--iunit", "132u", "--iload", "1m", "--cl", "1n", "--fs", "1meg", "--vds", "0.1", "--vout", "0.5"]


def test_cli_json_shape():
    code, text = run(BASE + ["--beta", "2", "--json", "--iload", "1m:20m:5"])
    assert code == 0
    data = json.loads(text)
    assert data["plant"] == "table" and data["beta"] == 2 and data["load"] == "resistive"
    inputs = data["inputs"]
    assert inputs.pop("iload_a") == "1m:20m:5" and inputs.pop("vin_v") is None
    assert inputs == pytest.approx({"iunit_a": 132e-6, "cl_f": 1e-9, "fs_hz": 1e6, "vds_v": 0.1, "vout_v": 0.5})
    assert [round(p["iload_a"], 6) for p in data["points"]] == [0.001, 0.00575, 0.0105, 0.01525, 0.02]
    first = data["points"][0]
    assert set(first) == {"iload_a", "tau_over_ts", "modes"}
    assert first["modes"][0]["mode"] == 1
    assert set(first["modes"][0]) == {"mode", "phi_rad", "amplitude_pp_v", "edge", "margin_rad"}


def test_cli_text_runs():
    code, text = run(BASE + ["--beta", "0", "--plant", "exact"])
    assert code == 0 and "plant phase: exact" in text


@pytest.mark.parametrize("beta", ["0", "5"])
def test_cli_beta_limits_inside(beta):
    assert run(BASE + ["--beta", beta])[0] == 0


@pytest.mark.parametrize("beta", ["6", "-1", "2.5", "two", ""])
def test_cli_beta_outside(beta, capsys):
    assert run(BASE + ["--beta", beta])[0] == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "beta" in err[0]


@pytest.mark.parametrize("option, value", [
    ("--iunit", "0"), ("--iunit", "-1u"), ("--iload", "0"), ("--iload", "-1m"),
    ("--cl", "0"), ("--cl", "-1n"), ("--fs", "0"), ("--fs", "-1meg"),
    ("--vds", "0"), ("--vout", "0"),
])
def test_cli_nonpositive_values(option, value, capsys):
    argv = BASE + ["--beta", "2"]
    argv[argv.index(option) + 1] = value
    assert run(argv)[0] == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_cli_smallest_positive_values_pass():
    argv = BASE + ["--beta", "2"]
    argv[argv.index("--cl") + 1] = "1e-18"
    assert run(argv)[0] == 0


@pytest.mark.parametrize("vds, code", [("0.599", 0), ("0.5995", 2), ("0.5985", 2), ("0.6", 2), ("0.601", 2)])
def test_cli_vds_against_vin(vds, code):
    argv = BASE + ["--beta", "2", "--vin", "0.6"]
    argv[argv.index("--vds") + 1] = vds
    argv[argv.index("--vout") + 1] = "0.001"
    assert run(argv)[0] == code


@pytest.mark.parametrize("value", ["1mm", "abc", "1e", "nan", "inf", "1m:2m", "1m:2m:1", "1m:2m:x"])
def test_cli_garbled_values(value, capsys):
    argv = BASE + ["--beta", "2"]
    argv[argv.index("--iload") + 1] = value
    assert run(argv)[0] == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_cli_missing_value(capsys):
    assert run(["analyze", "--iunit", "132u", "--beta", "2"])[0] == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_loop_rejects_bad_beta_type():
    with pytest.raises(df.AnalysisError):
        loop_at(beta=2.0)
    with pytest.raises(df.AnalysisError):
        loop_at(beta=True)


def test_paper_report_and_plots(tmp_path):
    text = paper.report()
    assert "1 MHz, 1 to 20 mA" in text
    written = paper.plot_maps(tmp_path)
    assert len(written) == 3
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
