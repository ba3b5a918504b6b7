import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "ctrl_group_tb.v"
RTL = ROOT / "rtl" / "ctrl_group.v"
ROUTED = ROOT / "build" / "ctrl_group" / "ctrl_group.v"


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        assert model.is_file(), f"{model} is missing"
    return models


def simulate(design, tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert design.is_file(), f"{design} is missing; make test builds it, or run make layout first"

    image = tmp_path / "chain.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
         str(BENCH), str(design), *map(str, cell_models())],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def judge(log):
    lines = log.splitlines()
    assert not [line for line in lines if line.startswith(("MISMATCH", "GATING"))], log
    summary = [line for line in lines if line.startswith("cycles ")]
    assert summary and summary[-1].endswith("errors 0"), log
    assert int(summary[-1].split()[1]) > 2000
    assert "PASS" in lines


def test_rtl_chain(tmp_path):
    judge(simulate(RTL, tmp_path))


def test_routed_chain(tmp_path):
    judge(simulate(ROUTED, tmp_path))
