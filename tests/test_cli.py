"""The command line as a new user meets it: bad inputs end with exit code 2 and one line before any long work."""
import io
import json
import math
import os
import re
import shlex
from pathlib import Path

import pytest

from dldo_sizer import cli, df, paper, sizing, study
from layout import schematics

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
DESIGN = ROOT / "design" / "dldo.toml"
BASE = ["analyze", "--iunit", "132u", "--iload", "1m", "--cl", "1n", "--fs", "1meg", "--vds", "0.1", "--vout", "0.5",
        "--beta", "2"]


def run(argv):
    out = io.StringIO()
    code = cli.main(argv, out)
    return code, out.getvalue()


def one_line_error(capsys, *words):
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1, err
    for word in words:
        assert word in err[0], err[0]
    return err[0]


def unwritable_file(tmp_path):
    # root writes a read-only file, so a file of the kernel's stands in there
    if os.geteuid() == 0:
        return "/sys/kernel/notes"
    path = tmp_path / "locked.toml"
    path.write_text("")
    path.chmod(0o444)
    return str(path)


def unwritable_folder(tmp_path):
    if os.geteuid() == 0:
        return "/sys/kernel"
    path = tmp_path / "locked"
    path.mkdir()
    path.chmod(0o555)
    return str(path)


@pytest.fixture
def no_long_work(monkeypatch):
    """Fails the test if a command starts its long work."""
    def refuse(*args, **kwargs):
        raise AssertionError("the long work started before the inputs were checked")
    monkeypatch.setattr(sizing, "run", refuse)
    monkeypatch.setattr(sizing, "read_inputs", refuse)
    monkeypatch.setattr(paper, "report", refuse)
    monkeypatch.setattr(study, "window", refuse)


# output paths

@pytest.mark.parametrize("kind", ["file", "missing parent", "unwritable", "empty"])
def test_paper_out_is_refused(tmp_path, capsys, monkeypatch, no_long_work, kind):
    monkeypatch.chdir(tmp_path)
    if kind == "file":
        target = tmp_path / "maps.png"
        target.write_text("")
        target = str(target)
    elif kind == "missing parent":
        target = str(tmp_path / "absent" / "maps")
    elif kind == "unwritable":
        target = unwritable_folder(tmp_path)
    else:
        target = ""
    assert run(["paper", "--out", target])[0] == 2
    one_line_error(capsys, "--out")
    assert sorted(p.name for p in tmp_path.iterdir() if p.suffix == ".png") == ([] if kind != "file" else ["maps.png"])


def test_paper_out_makes_one_new_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(paper, "plot_maps", lambda folder, plant: [Path(folder) / "a.png"])
    code, text = run(["paper", "--out", str(tmp_path / "maps")])
    assert code == 0 and (tmp_path / "maps").is_dir() and "wrote" in text


@pytest.mark.parametrize("kind", ["missing folder", "folder", "unwritable", "empty"])
def test_size_out_is_refused_before_the_work(tmp_path, capsys, no_long_work, kind):
    target = {"missing folder": str(tmp_path / "absent" / "dldo.toml"), "folder": str(tmp_path),
              "unwritable": unwritable_file(tmp_path), "empty": ""}[kind]
    assert run(["size", "--out", target])[0] == 2
    one_line_error(capsys, "--out")


@pytest.mark.parametrize("option", ["--doc", "--plots"])
def test_study_outputs_are_refused_before_the_work(tmp_path, capsys, no_long_work, option):
    argv = ["study", "--doc", str(tmp_path / "study.md"), "--plots", str(tmp_path / "plots")]
    argv[argv.index(option) + 1] = str(tmp_path / "absent" / "x")
    assert run(argv)[0] == 2
    one_line_error(capsys, option)


def test_study_option_of_an_earlier_release_is_refused_at_once(capsys, no_long_work):
    assert run(["study", "--comparator-iq", "1.77uu"])[0] == 2
    one_line_error(capsys, "--comparator-iq")


def test_study_prints_progress_and_writes_where_told(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sizing, "read_inputs", lambda: ("spec", "inputs"))
    monkeypatch.setattr(sizing, "size", lambda spec, inputs: "sized")

    def window(inputs, sized, progress):
        progress("window: W 1.00 um, 10 MIM units")
        return []
    monkeypatch.setattr(study, "window", window)
    monkeypatch.setattr(study, "write_report", lambda inputs, sized, cells, doc, plots: doc)
    code, text = run(["study", "--doc", str(tmp_path / "s.md"), "--plots", str(tmp_path / "p")])
    assert code == 0 and text.strip() == f"wrote {tmp_path / 's.md'}"
    err = capsys.readouterr().err.splitlines()
    assert err[0].startswith("study: sizing") and err[-1].startswith("window:")


# garbled inputs of size

@pytest.mark.parametrize("option", ["--comparator", "--limits"])
def test_size_garbled_toml(tmp_path, capsys, option):
    bad = tmp_path / "bad.toml"
    bad.write_text("[corner.tt\nresidual_mv = 1\n")
    assert run(["size", "--out", str(tmp_path / "dldo.toml"), option, str(bad)])[0] == 2
    one_line_error(capsys, "not TOML")
    assert not (tmp_path / "dldo.toml").exists()


# values

def test_negative_value_after_a_space_is_a_value(capsys):
    argv = list(BASE)
    argv[argv.index("--iunit") + 1] = "-7u"
    assert run(argv)[0] == 2
    line = one_line_error(capsys, "iunit", "positive")
    assert "expected one argument" not in line


def test_negative_exponent_after_a_space_is_a_value(capsys):
    argv = list(BASE)
    argv[argv.index("--cl") + 1] = "-1e-9"
    assert run(argv)[0] == 2
    one_line_error(capsys, "cl", "positive")


@pytest.mark.parametrize("value, code", [("10M", 2), ("10meg", 0), ("10MEG", 0), ("10Meg", 0), ("10m", 0)])
def test_capital_m_is_refused(capsys, value, code):
    argv = list(BASE)
    argv[argv.index("--fs") + 1] = value
    assert run(argv)[0] == code
    if code:
        one_line_error(capsys, "meg")


@pytest.mark.parametrize("sweep, code", [("1m:1m:5", 2), ("1m:1.001m:5", 0), ("2m:1m:5", 0)])
def test_sweep_start_equal_to_stop(capsys, sweep, code):
    argv = list(BASE)
    argv[argv.index("--iload") + 1] = sweep
    assert run(argv)[0] == code
    if code:
        one_line_error(capsys, "START and STOP")


def test_vin_must_equal_vds_plus_vout(capsys):
    assert run(BASE + ["--vin", "0.6"])[0] == 0
    assert run(BASE + ["--vin", "0.61"])[0] == 2
    one_line_error(capsys, "--vin", "disagrees")


# the design file

def edited_design(tmp_path, pattern, replacement):
    text, count = re.subn(pattern, replacement, DESIGN.read_text(), flags=re.M)
    assert count == 1
    path = tmp_path / "dldo.toml"
    path.write_text(text)
    return path


def test_design_with_an_unknown_key_is_refused(tmp_path, capsys):
    path = edited_design(tmp_path, r"^beta = 2$", "beta = 2\nunit_m = 4")
    assert schematics.main(["--sizes", str(path), "--out", str(tmp_path / "cells")]) == 2
    one_line_error(capsys, "unknown key unit_m")
    with pytest.raises(sizing.SizingError, match="unknown key unit_m"):
        sizing.load_design(path)


@pytest.mark.parametrize("value, code", [("0.34", 2), ("0.349", 2), ("0.35", 0)])
def test_design_with_a_short_channel_is_refused(tmp_path, capsys, value, code):
    path = edited_design(tmp_path, r"^unit_l_um = .*$", f"unit_l_um = {value}")
    assert schematics.main(["--sizes", str(path), "--out", str(tmp_path / "cells")]) == code
    if code:
        one_line_error(capsys, "unit_l_um must be at least 0.35")


# help

def test_every_option_has_help_with_its_default_or_required():
    parser = cli.build_parser()
    commands = next(a for a in parser._actions if a.dest == "command")
    for name, sub in commands.choices.items():
        for action in sub._actions:
            if action.dest == "help":
                continue
            text = action.help or ""
            assert text, f"{name} {action.option_strings} has no help"
            assert "default" in text or "required" in text, f"{name} {action.option_strings}: {text}"


@pytest.mark.parametrize("option, unit", [("--iunit", "in A"), ("--iload", "in A"), ("--cl", "in F"),
                                          ("--fs", "in Hz"), ("--vds", "in V"), ("--vout", "in V"),
                                          ("--vin", "in V")])
def test_value_options_name_their_unit(option, unit):
    parser = cli.build_parser()
    commands = next(a for a in parser._actions if a.dest == "command")
    action = next(a for a in commands.choices["analyze"]._actions if option in a.option_strings)
    assert unit in action.help


# output

def test_text_header_says_peak_to_peak():
    code, text = run(BASE)
    assert code == 0 and "peak to peak" in text.splitlines()[1]


def readme_json_example():
    text = README.read_text()
    command = re.search(r"^    (dldo-sizer analyze [^\n\[]*--json)\n", text, re.M)
    assert command, "the README shows no analyze command with --json"
    block = re.search(r"prints:\n\n((?:    .*\n)+)", text[command.end():])
    assert block, "the README shows no output of its --json command"
    output = "".join(line[4:] + "\n" for line in block.group(1).splitlines())
    return shlex.split(command.group(1))[1:], output


def test_json_prints_as_the_readme_shows_it():
    argv, shown = readme_json_example()
    code, text = run(argv)
    assert code == 0
    assert text == shown
    data = json.loads(text)
    assert data["load"] in df.LOADS and "inputs" in data


# a phase on the edge of (0, pi/M)

EDGE_LOADS = [0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3, 1e-3, 100e-3]


def block_loop(iload, beta):
    return df.Loop(iunit=8e-6, iload=iload, cl=12e-12, fs=10e6, vds=0.1, vout=0.8, beta=beta, load="current")


def test_edge_mode_is_listed_at_every_load():
    for iload in EDGE_LOADS:
        modes = {m.mode: m for m in df.analyze(block_loop(iload, 2), "exact").modes}
        assert 2 in modes, iload
        # hand calculation: at beta = 2, M = 2 the exact form gives phi = pi/2 - atan(a), so the margin is atan(a)
        a = block_loop(iload, 2).pole
        assert modes[2].margin == pytest.approx(math.atan(a), rel=1e-6, abs=1e-300)
        assert modes[2].edge == (math.atan(a) < df.EDGE_RAD)


def test_mode_just_outside_an_edge_is_dropped_at_every_load():
    # beta = 0, M = 2, exact form: phi = -atan(a), outside by the same margin at every load
    for iload in EDGE_LOADS:
        assert 2 not in df.analyze(block_loop(iload, 0), "exact").mode_numbers(), iload


def test_edge_shows_in_text_and_json():
    argv = ["analyze", "--iunit", "8u", "--iload", "0.1m:1m:4", "--cl", "12p", "--fs", "10meg", "--vds", "0.1",
            "--vout", "0.8", "--beta", "2", "--plant", "exact", "--load", "current"]
    code, text = run(argv)
    assert code == 0
    rows = [line for line in text.splitlines() if re.match(r"^\d", line)]
    assert len(rows) == 4 and all(" 2: " in row for row in rows)
    assert "(edge, margin" in rows[-1] and "(edge" not in rows[0]
    data = json.loads(run(argv + ["--json"])[1])
    second = [next(m for m in p["modes"] if m["mode"] == 2) for p in data["points"]]
    assert [m["edge"] for m in second] == [False, True, True, True]
    assert second[0]["margin_rad"] > second[1]["margin_rad"] > 0


def test_edge_mode_drawn_hollow_in_the_mode_map():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = [df.analyze(block_loop(iload, 2), "exact") for iload in EDGE_LOADS]
    figure, axis = plt.subplots()
    paper._scatter(axis, EDGE_LOADS, points)
    filled, hollow = axis.collections[0], axis.collections[1]
    assert len(hollow.get_offsets()) == sum(m.edge for p in points for m in p.modes) > 0
    assert len(filled.get_offsets()) == sum(not m.edge for p in points for m in p.modes)
    plt.close(figure)


# pin tables of the README

def readme_table(heading_word):
    text = README.read_text()
    section = text[text.index("## Pins"):text.index("## Tools")]
    start = section.index(heading_word)
    rows = re.findall(r"^\| (\S[^|]*?) \|", section[start:].split("\n\n", 2)[1], re.M)
    return [row for row in rows if row not in ("pin", "---")]


def test_cmp_pin_table_follows_the_generated_ports():
    from dldo_sizer import trim
    bits = trim.load()["trim_bits"]
    ports = trim.ports(bits)
    rows = readme_table("`cmp`")
    expanded = []
    for row in rows:
        if row == "TRIM0 to TRIM{b-1}":
            expanded += [f"TRIM{k}" for k in range(bits)]
        elif row == "TRIM{b}":
            expanded.append(f"TRIM{bits}")
        else:
            expanded.append(row)
    assert expanded == ports
    subckt = re.search(r"^\.subckt cmp (.*)$", (ROOT / "cells" / "cmp.spice").read_text(), re.M).group(1).split()
    assert subckt == ports


def test_dldo_pin_table_widths_follow_the_design():
    sizes = sizing.load_design()
    rows = readme_table("`dldo`")
    assert rows == ["VIN", "VOUT", "VDD", "VSS", "VREF", "CLK", "MODE", "PRESET[k:0]", "TRIM[m:0]", "RST_N"]
    text = README.read_text()
    k = math.ceil(math.log2(sizes["coarse_bits"] + 1)) - 1
    assert f"k = {k} for N_C = {sizes['coarse_bits']}" in text
    assert f"m = b = {sizes['trim_bits']} today" in text
