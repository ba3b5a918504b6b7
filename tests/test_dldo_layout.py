import itertools
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

import klayout.db as db

from layout import core_schematic, dldo, dldo_schematic
from layout.core import Placed
from layout.ctrl import AssemblyError
from layout.ctrl_schematic import NetlistError
from layout.devices import box
from layout.tech import Tech

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "dldo.toml"
OTHER = CASES / "dldo_sizes_37_20.toml"
GDS = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def tech():
    return Tech.load()


@pytest.fixture(scope="module")
def design_built(tech):
    for name in (dldo.CORE, dldo.CTRL):
        assert (GDS / f"{name}.gds").is_file(), f"{GDS / name}.gds is missing; make layout builds it"
    return dldo.assemble(DESIGN, GDS, dldo.CELLS, tech=tech)


# stand-in macros with the agreed pins, for sizes that the built macros do not have

def put(layout, cell, tech, layer, shape, text=None):
    cell.shapes(layout.layer(*tech.layer(layer))).insert(shape)
    if text:
        cell.shapes(layout.layer(*tech.pin_layer(layer))).insert(shape)
        centre = shape.center()
        cell.shapes(layout.layer(*tech.label_layer(layer))).insert(db.DText(text, db.DTrans(centre.x, centre.y)))


def stand_in_core(path, sizes, tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell("dldo_core")
    width, height = 110.4, 130.56
    for k, net in enumerate(core_schematic.gate_ports(sizes)):
        x = 21.85 + 1.38 * k
        put(layout, cell, tech, "met2", box(x - 0.07, height - 0.485, x + 0.07, height), net)
    inputs = ["VREF", "CLK", "CLK_REG", "UP"] + core_schematic.trim_ports(sizes)
    for k, net in enumerate(inputs):
        y = 34.34 - 2.72 * k
        put(layout, cell, tech, "met3", box(0, y - 0.15, 0.8, y + 0.15), net)
    put(layout, cell, tech, "met4", box(12.88, 0, 16.88, 4), "VDD")
    put(layout, cell, tech, "met3", box(40.0, 0, 80.0, 3), "VSS")
    for net, x in (("VOUT", 92.0), ("VIN", 98.44)):
        put(layout, cell, tech, "met4", box(x, 0, x + 4, 60.0))
        put(layout, cell, tech, "met4", box(x, 0, x + 4, 4), net)
    cell.shapes(layout.layer(*tech.gds("prBoundary", "boundary"))).insert(box(0, 0, width, height))
    layout.write(str(path))


def stand_in_ctrl(path, sizes, tech, skip=()):
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell("ctrl")
    width, height = 320.16, 80.92
    left = 60.03
    for section, bits in (("GF_N", sizes["fine_bits"]), ("GC_N", sizes["coarse_bits"])):
        for low in range(0, bits, 16):
            for k in range(low, min(low + 16, bits)):
                x = left + 1.84 * (k - low)
                if f"{section}[{k}]" not in skip:
                    put(layout, cell, tech, "met2", box(x - 0.07, 0, x + 0.07, 0.485), f"{section}[{k}]")
            left += 50.6
    inputs = ["CLK", "UP", "RST_N", "MODE"] + dldo_schematic.preset_pins(sizes)
    for k, net in enumerate(inputs):
        y = 57.46 - 2.72 * k
        put(layout, cell, tech, "met3", box(0, y - 0.15, 0.8, y + 0.15), net)
    for k, net in enumerate(("VDD", "VSS", "VDD", "VSS")):
        y = 20.0 + 10.0 * k
        put(layout, cell, tech, "met5", box(0, y, width, y + 3.02))
        put(layout, cell, tech, "met5", box(0, y, 3.02, y + 3.02), net)
    cell.shapes(layout.layer(*tech.gds("prBoundary", "boundary"))).insert(box(0, 0, width, height))
    layout.write(str(path))


def stand_ins(folder, sizes, tech, skip=()):
    cells = folder / "cells"
    cells.mkdir()
    (cells / "dldo_core.spice").write_text(f".subckt dldo_core {' '.join(core_schematic.ports(sizes))}\n.ends\n")
    ctrl_ports = (["CLK", "UP", "RST_N", "MODE"] + dldo_schematic.preset_pins(sizes) + dldo_schematic.gate_nets(sizes)
                  + ["VDD", "VSS"])
    (cells / "ctrl.spice").write_text(f".subckt ctrl {' '.join(ctrl_ports)}\n.ends\n")
    stand_in_core(folder / "dldo_core.gds", sizes, tech)
    stand_in_ctrl(folder / "ctrl.gds", sizes, tech, skip)
    return folder, cells


# checks shared by the built and the stand-in assemblies

def labels(built, tech):
    found = {}
    for layer in ("met1", "met2", "met3", "met4", "met5"):
        index = built.layout.find_layer(*tech.label_layer(layer))
        if index is None:
            continue
        metal = db.Region(built.cell.shapes(built.layout.find_layer(*tech.layer(layer))))
        for shape in built.cell.shapes(index).each():
            point = db.Point(shape.text.x, shape.text.y)
            on_metal = not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
            found.setdefault(shape.text_string, []).append((layer, on_metal))
    return found


def connected(shapes):
    """True when metal shapes and cuts of one net form one piece."""
    cuts = {"via2": ("met2", "met3")}
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            i = parent[i]
        return i

    for a, b in itertools.combinations(range(len(shapes)), 2):
        (la, sa), (lb, sb) = shapes[a], shapes[b]
        joined = la == lb and (sa.overlaps(sb) or sa.touches(sb))
        joined |= la in cuts and lb in cuts[la] and sa.overlaps(sb)
        joined |= lb in cuts and la in cuts[lb] and sa.overlaps(sb)
        if joined:
            parent[find(a)] = find(b)
    return len({find(i) for i in range(len(shapes))}) == 1


def check_assembly(built, sizes, tech, cells):
    # every pin and probe net labelled once, on drawn metal of the top cell
    found = labels(built, tech)
    assert sorted(found) == sorted(dldo_schematic.ports(sizes))
    assert all(len(places) == 1 and places[0][1] for places in found.values())

    # inputs down the left edge, VDD and VSS on met5 there, VIN and VOUT on the bottom edge
    inputs = [pin for pin in dldo_schematic.pins(sizes) if pin not in dldo.DRAWN + ("VDD", "VSS")]
    assert all(built.pins[pin][0] == "met3" and built.pins[pin][1].left == built.outline.left for pin in inputs)
    assert all(built.pins[net][0] == "met5" and built.pins[net][1].left == built.outline.left for net in ("VDD", "VSS"))
    assert all(built.pins[net][0] == "met4" and built.pins[net][1].bottom == built.outline.bottom
               for net in dldo.DRAWN)

    # macros apart and inside, ctrl above the core
    core_box, ctrl_box = (p.bbox for p in built.placed)
    assert not core_box.overlaps(ctrl_box) and not core_box.touches(ctrl_box) and ctrl_box.bottom > core_box.top
    assert all(built.outline.contains(b.p1) and built.outline.contains(b.p2) for b in (core_box, ctrl_box))

    # every gate line joins the ctrl pin and the core pin that the schematic gives its net
    ports, found = dldo.instances(sizes, cells)
    by_cell = {cell: pins for _, cell, pins in found}
    core, ctrl = built.placed
    lines = {line.net: line for line in built.lines}
    assert sorted(lines) == sorted(dldo_schematic.gate_nets(sizes))
    for cell, placed in ((dldo.CTRL, ctrl), (dldo.CORE, core)):
        for pin, net in by_cell[cell].items():
            if net in lines:
                ends = [(layer, shape) for layer, shape in placed.pin(pin) if layer == "met2"]
                assert connected(lines[net].shapes + ends[:1]), f"{net} does not reach {cell} pin {pin}"

    # lines of different nets keep the spacing of their layer
    for layer in ("met2", "met3"):
        regions = {net: db.Region([shape.to_itype(tech.dbu) for name, shape in line.shapes if name == layer])
                   for net, line in lines.items()}
        everything = db.Region()
        for region in regions.values():
            everything += region
        spacing = tech.to_dbu(tech.metal(layer).spacing)
        for net, region in regions.items():
            others = everything - region.sized(spacing)
            assert region.separation_check(others, spacing).is_empty(), f"{net} is too near another line on {layer}"

    # the router joins the rest
    assert set(built.result.nets) == set(dldo_schematic.pins(sizes)) - set(dldo.DRAWN) | {"UP", "CLK_REG"}
    assert all(route.wires for route in built.result.nets.values())


def test_design_assembly(design_built, tech):
    check_assembly(design_built, dldo.load_design(DESIGN, dldo_schematic.KEYS), tech, dldo.CELLS)


def test_probes_sit_at_the_group_ends():
    sizes = dldo.load_design(DESIGN, dldo_schematic.KEYS)
    ends = [port for port in dldo_schematic.probes(sizes) if port != "UP"]
    fine = [f"GF_N[{k}]" for k in dldo_schematic.group_ends(sizes["fine_bits"])]
    coarse = [f"GC_N[{k}]" for k in dldo_schematic.group_ends(sizes["coarse_bits"])]
    assert ends == fine + coarse
    assert dldo_schematic.group_ends(50) == [0, 15, 16, 31, 32, 47, 48, 49]
    assert dldo_schematic.group_ends(46) == [0, 15, 16, 31, 32, 45]
    assert dldo_schematic.group_ends(17) == [0, 15, 16]
    assert dldo_schematic.group_ends(16) == [0, 15]


def test_schematic_ports_equal_the_labels(design_built, tech, tmp_path):
    out = tmp_path / "dldo.spice"
    assert dldo_schematic.main(["--sizes", str(DESIGN), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* dldo:") and f"generated by {dldo_schematic.GENERATOR} from design/dldo.toml" in text
    ports = dldo.read_subckts(text)["dldo"]["ports"]
    assert sorted(ports) == sorted(labels(design_built, tech))


def test_other_sizes_assemble(tmp_path, tech):
    sizes = dldo.load_design(OTHER, dldo_schematic.KEYS)
    gds, cells = stand_ins(tmp_path, sizes, tech)
    built = dldo.assemble(OTHER, gds, cells, tech=tech)
    check_assembly(built, sizes, tech, cells)
    assert len(dldo_schematic.probes(sizes)) == 1 + 6 + 4


def test_committed_cells_of_other_sizes_fail():
    with pytest.raises(NetlistError, match="ports with no net at these sizes"):
        dldo.instances(dldo.load_design(OTHER, dldo_schematic.KEYS), dldo.CELLS)


def test_macro_without_a_gate_pin_fails(tmp_path, tech):
    sizes = dldo.load_design(OTHER, dldo_schematic.KEYS)
    gds, cells = stand_ins(tmp_path, sizes, tech, skip=("GC_N[3]",))
    with pytest.raises(AssemblyError, match=r"gate line GC_N\[3\] has no met2 pin on ctrl"):
        dldo.assemble(OTHER, gds, cells, tech=tech)


# the river of gate lines

def row(xs, y, top):
    pins = {f"P{k}": [("met2", box(x - 0.07, y - (0 if top else 0.485), x + 0.07, y + (0.485 if top else 0)))]
            for k, x in enumerate(xs)}
    return Placed("row", SimpleNamespace(pins=pins), 0.0, 0.0, {})


def test_gate_pins_out_of_order_fail():
    nets = {"gates": ["A", "B"], "ctrl": {"A": "P0", "B": "P1"}, "core": {"A": "P0", "B": "P1"}}
    assert len(dldo.gate_lines(row([1.15, 2.99], 50, True), row([0.23, 1.61], 10, False), nets)) == 2
    with pytest.raises(AssemblyError, match="gate pins of dldo_core are not in net order"):
        dldo.gate_lines(row([1.15, 2.99], 50, True), row([1.61, 0.23], 10, False), nets)
    with pytest.raises(AssemblyError, match="gate pins of ctrl are not in net order"):
        dldo.gate_lines(row([2.99, 1.15], 50, True), row([0.23, 1.61], 10, False), nets)


@pytest.mark.parametrize("shifts, count", [([0.46, 0.92, -0.46], 2), ([-0.46, -0.92, 0.46], 2), ([0.0], 0),
                                           ([0.46, 0.0, -0.46], 1)])
def test_levels_take_the_larger_half(shifts, count):
    assert dldo.levels(shifts) == count


@pytest.mark.parametrize("mirror", [False, True])
def test_core_offset_balances_the_halves(mirror):
    ctrl_xs, core_xs = [0.0, 9.2, 18.4, 27.6], [0.0, 1.84, 3.68, 5.52]
    if mirror:
        ctrl_xs, core_xs = [-x for x in reversed(ctrl_xs)], [-x for x in reversed(core_xs)]
    offset = dldo.place_core(ctrl_xs, core_xs, 0.92)
    shifts = [round(b + offset - t, 3) for t, b in zip(ctrl_xs, core_xs)]
    assert dldo.levels(shifts) == 2


def test_river_climbs_from_the_outer_lines(tech):
    nets = {"gates": [f"N{k}" for k in range(6)], "ctrl": {f"N{k}": f"P{k}" for k in range(6)},
            "core": {f"N{k}": f"P{k}" for k in range(6)}}
    tops, bottoms = [0.23 + 1.84 * k for k in range(6)], [2.53 + 1.38 * k for k in range(6)]
    lines = dldo.river(dldo.gate_lines(row(tops, 30.0, True), row(bottoms, 10.0, False), nets), 12.58, tech)
    assert [line.shift for line in lines] == [2.3, 1.84, 1.38, 0.92, 0.46, 0.0]
    assert [line.level for line in lines] == [12.58, 13.26, 13.94, 14.62, 15.3, None]
    assert len(lines[0].shapes) == 7 and len(lines[-1].shapes) == 1

    # the mirror image climbs from the rightmost line
    tops, bottoms = [-x for x in reversed(tops)], [-x for x in reversed(bottoms)]
    lines = dldo.river(dldo.gate_lines(row(tops, 30.0, True), row(bottoms, 10.0, False), nets), 12.58, tech)
    assert [line.level for line in lines] == [None, 15.3, 14.62, 13.94, 13.26, 12.58]


# missing and garbled inputs

def test_missing_input_gds_fails(tmp_path, tech):
    shutil.copy(GDS / "dldo_core.gds", tmp_path / "dldo_core.gds")
    with pytest.raises(AssemblyError, match="ctrl.gds is missing; make layout builds it"):
        dldo.assemble(DESIGN, tmp_path, dldo.CELLS, tech=tech)
    assert dldo.main(["--gds", str(tmp_path), "--out", str(tmp_path / "dldo.gds")]) == 2
    assert not (tmp_path / "dldo.gds").exists()


def test_missing_cell_schematic_fails(tmp_path):
    shutil.copy(dldo.CELLS / "dldo_core.spice", tmp_path / "dldo_core.spice")
    assert dldo_schematic.main(["--cells", str(tmp_path), "--out", str(tmp_path / "dldo.spice")]) == 2
    assert not (tmp_path / "dldo.spice").exists()


def test_garbled_design_file_fails(tmp_path):
    bad = tmp_path / "dldo.toml"
    bad.write_text("fine_bits = [\n")
    assert dldo.main(["--sizes", str(bad), "--out", str(tmp_path / "dldo.gds")]) == 2
    assert dldo_schematic.main(["--sizes", str(bad), "--out", str(tmp_path / "dldo.spice")]) == 2
    assert not (tmp_path / "dldo.gds").exists() and not (tmp_path / "dldo.spice").exists()
