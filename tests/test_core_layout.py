import itertools
import shutil
from pathlib import Path

import pytest

import klayout.db as db

from layout import core, core_schematic
from layout.ctrl import AssemblyError
from layout.devices import box
from layout.tech import Tech

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "dldo.toml"
GDS = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def tech():
    return Tech.load()


@pytest.fixture(scope="module")
def built(tech):
    for name in core.MACROS:
        assert (GDS / f"{name}.gds").is_file(), f"{GDS / name}.gds is missing; make layout builds it"
    return core.assemble(DESIGN, GDS, core.CELLS, tech=tech)


@pytest.fixture(scope="module")
def sizes():
    return core.load_design(DESIGN, core_schematic.KEYS)


def labels(built, tech):
    found = {}
    for layer in core.ROUTING:
        index = built.layout.find_layer(*tech.label_layer(layer))
        if index is None:
            continue
        for shape in built.cell.shapes(index).each():
            found.setdefault(shape.text_string, []).append(layer)
    return found


def test_every_port_is_labelled_once(built, tech, sizes):
    found = labels(built, tech)
    assert sorted(found) == sorted(core_schematic.ports(sizes))
    assert all(len(layers) == 1 for layers in found.values())


def test_gate_ports_run_in_order_along_the_top_edge(built, sizes):
    gates = core_schematic.gate_ports(sizes)
    xs = [built.pins[net][1].center().x for net in gates]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)
    assert all(built.pins[net][0] == "met2" and built.pins[net][1].top == built.outline.top for net in gates)


def test_inputs_on_the_left_edge_and_supplies_on_the_bottom_edge(built, sizes):
    inputs = ["VREF", "CLK", "CLK_REG", "UP"] + core_schematic.trim_ports(sizes)
    ys = [built.pins[net][1].center().y for net in inputs]
    assert ys == sorted(ys, reverse=True)
    assert all(built.pins[net][1].left == built.outline.left for net in inputs)
    for net in ("VIN", "VOUT", "VDD", "VSS"):
        assert built.pins[net][1].bottom == built.outline.bottom
    for net in core.DRAWN:
        assert built.pins[net][0] == "met4" and built.pins[net][1].width() >= built.plan.strap


def test_cells_are_placed_apart_inside_the_outline(built):
    names = sorted(p.macro.name for p in built.placed)
    assert names.count(core.TAP) == 4
    assert [name for name in names if name != core.TAP] == sorted(
        list(core.MACROS) + [core_schematic.CLOCK_BUFFER] + [core_schematic.DECISION_BUFFER] * 2)
    blocks = [p.bbox for p in built.placed if p.macro.name in core.MACROS]
    row = [p for p in built.placed if p.macro.name not in core.MACROS]
    blocks.append(box(min(p.x for p in row), min(p.y for p in row),
                      max(p.x + p.macro.outline.width() for p in row), max(p.y + p.macro.outline.height() for p in row)))
    for first, second in itertools.combinations(blocks, 2):
        assert not first.overlaps(second) and not first.touches(second)
    assert all(built.outline.contains(b.p1) and built.outline.contains(b.p2) for b in blocks)


def test_row_cells_abut_on_one_row(built):
    row = sorted((p for p in built.placed if p.macro.name not in core.MACROS), key=lambda p: p.x)
    assert row[0].macro.name == core.TAP and row[-1].macro.name == core.TAP
    assert len({p.y for p in row}) == 1
    for left, right in zip(row, row[1:]):
        assert right.x == pytest.approx(left.x + left.macro.outline.width(), abs=1e-6)


def test_wells_of_different_nets_keep_their_spacing(built, tech):
    assert sorted(built.wells) == ["VDD", "VIN"]
    assert core.well_gap(built.wells) >= tech.rule("nwell.2a")


def test_every_net_is_routed(built):
    assert core.FIRST[0] in built.result.nets
    assert all(route.wires for route in built.result.nets.values())
    assert sum(net.startswith(("GF", "GC")) for net in built.result.nets) == 96


# the well check

def test_well_gap_just_under_the_rule_fails(tech):
    space = tech.rule("nwell.2a")
    wells = {"VDD": [box(0, 0, 2, 2)], "VIN": [box(2 + space - 0.005, 0, 6, 2)]}
    with pytest.raises(AssemblyError, match="nwell.2a"):
        core.check_wells(wells, tech)
    wells["VIN"] = [box(2 + space, 0, 6, 2)]
    assert core.check_wells(wells, tech) == pytest.approx(space)


@pytest.mark.parametrize("order", [0, 1])
def test_well_gap_takes_the_least_in_either_order(order):
    near, far = box(0, 3.5, 1, 4), box(0, 10, 1, 11)
    wells = {"VDD": [box(0, 0, 1, 2)], "VIN": [near, far] if order == 0 else [far, near]}
    assert core.well_gap(wells) == pytest.approx(1.5)
    assert core.well_gap({"VDD": [box(0, 0, 1, 1)], "VIN": [box(0.5, 0.5, 2, 2)]}) == 0.0
    assert core.well_gap({"VDD": [box(0, 0, 1, 1), box(5, 5, 6, 6)]}) is None


# missing and garbled inputs

def test_missing_input_gds_fails(tmp_path, tech):
    for name in ("parray", "cout"):
        shutil.copy(GDS / f"{name}.gds", tmp_path / f"{name}.gds")
    with pytest.raises(AssemblyError, match="cmp.gds is missing; make layout builds it"):
        core.assemble(DESIGN, tmp_path, core.CELLS, tech=tech)
    assert core.main(["--gds", str(tmp_path), "--out", str(tmp_path / "dldo_core.gds")]) == 2
    assert not (tmp_path / "dldo_core.gds").exists()


def test_gds_without_its_cell_fails(tmp_path, tech):
    for name in core.MACROS:
        shutil.copy(GDS / f"{name}.gds", tmp_path / f"{name}.gds")
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "cout.gds"))
    with pytest.raises(AssemblyError, match="has no cell cout"):
        core.assemble(DESIGN, tmp_path, core.CELLS, tech=tech)


def test_label_off_its_pin_fails(tmp_path, tech):
    for name in core.MACROS:
        shutil.copy(GDS / f"{name}.gds", tmp_path / f"{name}.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "cmp.gds"))
    cell = layout.cell("cmp")
    cell.shapes(layout.layer(*tech.label_layer("met1"))).insert(db.DText("VREF", db.DTrans(500.0, 500.0)))
    layout.write(str(tmp_path / "cmp.gds"))
    with pytest.raises(AssemblyError, match="label VREF on met1 lies on no pin shape"):
        core.assemble(DESIGN, tmp_path, core.CELLS, tech=tech)


def test_schematic_without_a_subcircuit_fails(tmp_path, tech):
    for name in core.MACROS:
        shutil.copy(core.CELLS / f"{name}.spice", tmp_path / f"{name}.spice")
    (tmp_path / "cout.spice").write_text(".subckt cout_other VOUT VSS\n.ends\n")
    with pytest.raises(AssemblyError, match="has no subcircuit cout"):
        core.assemble(DESIGN, GDS, tmp_path, tech=tech)


def test_garbled_design_file_fails(tmp_path):
    bad = tmp_path / "dldo.toml"
    bad.write_text("fine_bits = [\n")
    assert core.main(["--sizes", str(bad), "--out", str(tmp_path / "dldo_core.gds")]) == 2
    assert not (tmp_path / "dldo_core.gds").exists()
