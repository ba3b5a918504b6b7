import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "ctrl_top" / "delay.tcl"
NETLIST = ROOT / "build" / "ctrl_top" / "ctrl_top.v"
SPEF = ROOT / "build" / "ctrl_top" / "ctrl_top.spef"
CASES = ROOT / "tests" / "cases"
COMPARATOR = ROOT / "design" / "comparator_measured.toml"
CORNERS = {"tt": "tt", "ss": "slow_cold", "ff": "fast_hot"}


def measure(tmp_path, netlist=NETLIST, spef=SPEF, drop=None):
    assert shutil.which("sta"), "sta is not on PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    out = tmp_path / "delay.txt"
    env = dict(os.environ, NETLIST=str(netlist), SPEF=str(spef), OUT=str(out),
               LIBERTY=str(Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"))
    if drop:
        del env[drop]
    result = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPT)], capture_output=True, text=True, env=env,
                            timeout=120)
    return result, out


def read(out):
    rows = {}
    lines = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == "corner output min max"
    for line in lines[1:]:
        corner, output, low, high = line.split()
        rows[corner, output] = (float(low), float(high))
    return rows


def test_shift_clock_follows_the_comparator(tmp_path):
    for path in (NETLIST, SPEF):
        assert path.is_file(), f"{path} is missing; run make ctrl first"
    result, out = measure(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = read(out)
    assert set(rows) == {(corner, output) for corner in CORNERS for output in ("GCLK_F", "GCLK_C")}
    assert rows["ss", "GCLK_F"][0] > rows["tt", "GCLK_F"][1] > rows["ff", "GCLK_F"][1] > 0

    decide = tomllib.loads(COMPARATOR.read_text())
    for corner, condition in CORNERS.items():
        assert rows[corner, "GCLK_F"][0] >= decide[condition]["t_decide_ns"], corner


@pytest.mark.parametrize("netlist, spef, says", [
    (CASES / "missing.v", SPEF, "is missing"),
    (CASES / "ctrl_top_garbled.v", SPEF, "syntax error"),
    (CASES / "ctrl_top_no_coarse_gate.v", SPEF, "has no port GCLK_C"),
    (NETLIST, "other", "not an extraction of ctrl_top"),
], ids=["missing", "garbled", "no_port", "other_spef"])
def test_bad_input_fails(tmp_path, netlist, spef, says):
    if spef == "other":
        # the header of another block's extraction, written here so that no extraction file is committed
        spef = tmp_path / "ctrl_group_header.spef"
        spef.write_text('*SPEF "ieee 1481-1999"\n*DESIGN "ctrl_group"\n')
    result, out = measure(tmp_path, netlist, spef)
    assert result.returncode != 0
    assert says in result.stdout + result.stderr
    assert not out.exists()


def test_unset_variable_fails(tmp_path):
    result, out = measure(tmp_path, drop="LIBERTY")
    assert result.returncode != 0
    assert "LIBERTY is not set" in result.stdout + result.stderr
    assert not out.exists()
