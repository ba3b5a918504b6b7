import os
import shutil
import subprocess
from pathlib import Path

import pytest

from layout import ctrl_netlist

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "ctrl_tb.v"
RTL = [ROOT / "rtl" / "ctrl_top.v", ROOT / "rtl" / "ctrl_group.v"]
BUILT = ROOT / "build" / "ctrl"
ROUTED = [ROOT / "build" / "ctrl_top" / "ctrl_top.v", ROOT / "build" / "ctrl_group" / "ctrl_group.v"]
REPLAY = ROOT / "tests" / "cases" / "loop" / "replay_tt_light_none.txt"

SEQUENCES = ["presets", "runs", "fine_boundaries", "coarse_steps", "saturation", "random", "reset", "limit_cycles"]
OTHER_SIZES = [
    {"fine_bits": 37, "coarse_bits": 20, "coarse_ratio": 7},
    {"fine_bits": 64, "coarse_bits": 106, "coarse_ratio": 8},
]


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        assert model.is_file(), f"{model} is missing"
    return models


def probes(sizes):
    """Pulse counters of every group's own clock gate and the spare lines of partial groups."""
    lines = []
    for prefix, bits in (("fine", sizes["fine_bits"]), ("coarse", sizes["coarse_bits"])):
        for index in range(ctrl_netlist.groups(bits)):
            lines.append(f"always @(posedge dut.{prefix}_{index}.gate.GCLK) "
                         f"{prefix}_pulses[{index}] = {prefix}_pulses[{index}] + 1;")
    spares = [f"dut.{prefix}_spare_n" for prefix, bits in (("fine", sizes["fine_bits"]),
                                                           ("coarse", sizes["coarse_bits"])) if bits % 16]
    clear = " & ".join(f"(&{spare})" for spare in spares) or "1'b1"
    lines.append(f"assign spare_clear = {clear};")
    return "\n".join(lines) + "\n"


def compile_bench(folder, sizes, design, include):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    for path in design:
        assert path.is_file(), f"{path} is missing; make test builds it, or run make ctrl first"
    (folder / "ctrl_probes.vh").write_text(probes(sizes))
    image = folder / "ctrl.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", f"-I{folder}", f"-I{include}", "-o", str(image),
         str(BENCH), *map(str, design), *map(str, cell_models())],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return image


def rtl_bench(folder, sizes):
    ctrl_netlist.check(sizes)
    ctrl_netlist.write(sizes, folder, "test sizes")
    return compile_bench(folder, sizes, [folder / "ctrl.v", *RTL], folder)


def least_cycles(sizes, sequence):
    """A floor on the periods that each sequence must have checked, so that one that ran short fails."""
    total = sizes["fine_bits"] + sizes["coarse_ratio"] * sizes["coarse_bits"]
    return {
        "presets": 3 * 2 ** ctrl_netlist.preset_bits(sizes),
        "runs": 2 * total,
        "fine_boundaries": 5 * 30 * (ctrl_netlist.groups(sizes["fine_bits"]) - 1),
        "coarse_steps": 6 * 30 * (ctrl_netlist.groups(sizes["coarse_bits"]) + 3),
        "saturation": 25,
        "random": 20000,
        "reset": 30,
        "limit_cycles": 5 * 200,
    }[sequence]


def run(bench, sequence, *arguments, least=None):
    image, sizes = bench
    result = subprocess.run(["vvp", "-n", str(image), f"+sequence={sequence}", *arguments], capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert not [line for line in lines if line.startswith("MISMATCH")], result.stdout
    summary = [line for line in lines if line.startswith(f"sequence {sequence} ")]
    assert summary and summary[-1].endswith("errors 0"), result.stdout
    least = least_cycles(sizes, sequence) if least is None else least
    assert int(summary[-1].split()[3]) >= least, result.stdout
    assert "PASS" in lines, result.stdout
    return result.stdout


@pytest.fixture(scope="module")
def design_rtl(tmp_path_factory):
    sizes = ctrl_netlist.load()
    return rtl_bench(tmp_path_factory.mktemp("rtl"), sizes), sizes


@pytest.fixture(scope="module")
def design_routed(tmp_path_factory):
    assert (BUILT / "ctrl.v").is_file(), f"{BUILT / 'ctrl.v'} is missing; run make ctrl first"
    sizes = ctrl_netlist.load()
    built = (BUILT / "ctrl_sizes.vh").read_text().split("\n", 1)[1]
    assert built == ctrl_netlist.header(sizes, "").split("\n", 1)[1], "build/ctrl is older than design/dldo.toml"
    return compile_bench(tmp_path_factory.mktemp("routed"), sizes, [BUILT / "ctrl.v", *ROUTED], BUILT), sizes


@pytest.fixture(scope="module", params=OTHER_SIZES, ids=lambda sizes: "{fine_bits}_{coarse_bits}_{coarse_ratio}".format(**sizes))
def other_rtl(request, tmp_path_factory):
    return rtl_bench(tmp_path_factory.mktemp("sizes"), request.param), request.param


@pytest.mark.parametrize("sequence", SEQUENCES)
def test_rtl(design_rtl, sequence):
    run(design_rtl, sequence)


@pytest.mark.parametrize("sequence", SEQUENCES)
def test_routed(design_routed, sequence):
    run(design_routed, sequence)


@pytest.mark.parametrize("sequence", SEQUENCES)
def test_other_sizes(other_rtl, sequence):
    run(other_rtl, sequence)


def test_unknown_sequence_fails(design_rtl):
    with pytest.raises(AssertionError):
        run(design_rtl, "presets_typo")


# decisions of the recorded tt light-load loop run

def replay(bench, path=REPLAY):
    rows = [[int(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    output = run(bench, "replay", f"+replay={path}", least=len(rows))
    found = [line.split() for line in output.splitlines() if line.startswith("replay ")]
    return rows, found


def test_replay_rtl(design_rtl):
    rows, found = replay(design_rtl)
    assert len(found) == len(rows)


@pytest.fixture(scope="module")
def routed_replay(design_routed):
    return replay(design_routed)


def test_replay_routed(routed_replay):
    rows, found = routed_replay
    assert len(rows) == 21
    assert found[0][:2] == ["replay", "preset"] and int(found[0][2]) == rows[0][0]
    assert [int(words[4]) for words in found[1:]] == [up for up, _ in rows[1:]]


def test_replay_routed_follows_recording(routed_replay):
    rows, found = routed_replay
    model = [int(words[-3]) for words in found]
    assert model == [code for _, code in rows]


@pytest.mark.parametrize("text", [None, "", "0 25\n", "0 25\n1 x\n", "0 25\n1 24 7\n", "0 25\n2 26\n",
                                  "99 25\n0 24\n"],
                         ids=["missing", "empty", "no_period", "unknown", "garbled", "not_a_decision",
                              "preset_too_large"])
def test_replay_broken_file_fails(design_rtl, tmp_path, text):
    path = tmp_path / "replay.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AssertionError, match="replay: "):
        run(design_rtl, "replay", f"+replay={path}", least=1)


def test_replay_comparison_sees_a_wrong_code(design_rtl, tmp_path):
    lines = REPLAY.read_text().splitlines()
    up, code = lines[14].split()
    lines[14] = f"{up} {int(code) + 1}"
    path = tmp_path / "replay.txt"
    path.write_text("\n".join(lines) + "\n")
    rows, found = replay(design_rtl, path)
    model = [int(words[-3]) for words in found]
    assert model != [code for _, code in rows]
    assert [k for k, (value, (_, code)) in enumerate(zip(model, rows)) if value != code] == [14]
