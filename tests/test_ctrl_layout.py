import itertools
import os
import re
from pathlib import Path

import pytest

import klayout.db as db

from layout import ctrl, ctrl_netlist, ctrl_schematic
from layout.devices import box
from layout.tech import Tech

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "dldo.toml"
OTHER = CASES / "ctrl_sizes_37_20.toml"
TOP_GDS = ROOT / "build" / "gds" / "ctrl_top.gds"
GROUP_GDS = ROOT / "build" / "gds" / "ctrl_group.gds"


@pytest.fixture(scope="module")
def tech():
    return Tech.load()


def verilog_ports(sizes):
    """Ports of the generated ctrl module in declaration order, bus bits ascending."""
    text = ctrl_netlist.netlist(sizes, "test")
    header = re.search(r"module ctrl \((.*?)\);", text, re.S).group(1)
    ports = []
    for width, name in re.findall(r"(?:input|output)\s+wire\s+(?:\[(\d+):0\]\s+)?(\w+)", header):
        ports += [name] if not width else [f"{name}[{k}]" for k in range(int(width) + 1)]
    return ports


# stand-in macros with the agreed pins, for sizes that the built macros do not have

def top_ports(sizes):
    preset = ctrl_netlist.preset_bits(sizes)
    return (["CLK", "UP", "RST_N", "MODE"] + [f"PRESET[{k}]" for k in range(preset)]
            + ["F_BOTTOM", "F_TOP_N", "C_BOTTOM", "C_TOP_N", "GCLK_F", "GCLK_C", "UPQ_F", "UPQ_C", "LOAD_F", "LOAD_C"]
            + [f"PAT_F[{k}]" for k in range(sizes["fine_bits"])] + [f"PAT_C[{k}]" for k in range(sizes["coarse_bits"])]
            + ["VDD", "VSS"])


GROUP_PORTS = (["CLK", "RST_N", "UPQ", "LOAD"] + [f"PAT[{k}]" for k in range(16)] + ["BELOW", "ABOVE", "BOTTOM", "TOP"]
               + [f"GATE_N[{k}]" for k in range(16)] + ["VDD", "VSS"])


def stand_in(path, name, ports, size, tech, skip=()):
    """A square macro with its pins spread over the four sides, met1 rails inside and labelled met4 straps."""
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell(name)

    def put(layer, shape, text=None):
        cell.shapes(layout.layer(*tech.layer(layer))).insert(shape)
        if text:
            cell.shapes(layout.layer(*tech.pin_layer(layer))).insert(shape)
            centre = shape.center()
            cell.shapes(layout.layer(*tech.label_layer(layer))).insert(db.DText(text, db.DTrans(centre.x, centre.y)))

    met2, met3 = tech.metal("met2"), tech.metal("met3")
    signals = [port for port in ports if port not in ("VDD", "VSS") and port not in skip]
    sides = [signals[k::4] for k in range(4)]
    for side, names in enumerate(sides):
        for k, pin in enumerate(names):
            if side < 2:
                x = met2.offset + (6 + 3 * k) * met2.pitch
                assert x < size - 3, "stand-in too small for its pins"
                y0, y1 = (0, 0.48) if side == 0 else (size - 0.48, size)
                put("met2", box(x - 0.07, y0, x + 0.07, y1), pin)
            else:
                y = met3.offset + (6 + 2 * k) * met3.pitch
                assert y < size - 3, "stand-in too small for its pins"
                x0, x1 = (0, 0.8) if side == 2 else (size - 0.8, size)
                put("met3", box(x0, y - 0.15, x1, y + 0.15), pin)
    for k in range(1, int(size / 2.72)):
        put("met1", box(2, k * 2.72 - 0.24, size - 2, k * 2.72 + 0.24))
    put("met4", box(6.5, 2.48, 8.1, size - 2.48), "VSS")
    put("met4", box(16.5, 2.48, 18.1, size - 2.48), "VDD")
    cell.shapes(layout.layer(*tech.gds("prBoundary", "boundary"))).insert(box(0, 0, size, size))
    layout.write(str(path))


def stand_ins(folder, sizes, tech, skip=()):
    cells = folder / "cells"
    cells.mkdir()
    for name, ports in (("ctrl_top", top_ports(sizes)), ("ctrl_group", GROUP_PORTS)):
        (cells / f"{name}.spice").write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
    stand_in(folder / "ctrl_top.gds", "ctrl_top", top_ports(sizes), 50.0, tech, skip)
    stand_in(folder / "ctrl_group.gds", "ctrl_group", GROUP_PORTS, 46.0, tech)
    return folder / "ctrl_top.gds", folder / "ctrl_group.gds", cells


# checks shared by the built and the stand-in assemblies

def expected_nets(netlist):
    names = set()
    ports = set(netlist.ports)
    for net, members in netlist.nets().items():
        if net in ctrl_schematic.SUPPLIES:
            names |= {f"{net}:{name}" for name, pin in members if pin not in ctrl_schematic.SUPPLIES}
        elif len(members) + (net in ports) >= 2:
            names.add(net)
    return names


def labels(built, tech):
    found = {}
    layout = built.layout
    for layer in ("met2", "met3", "met5"):
        index = layout.find_layer(*tech.label_layer(layer))
        for shape in built.cell.shapes(index).each():
            found.setdefault(shape.text_string, []).append(db.DPoint(shape.dtext.x, shape.dtext.y))
    return found


def check_assembly(built, sizes, tech, cells):
    ports = verilog_ports(sizes)
    found = labels(built, tech)
    assert set(found) == set(ports) | {"VDD", "VSS"}

    # gate lines along the bottom edge in port order, inputs down the left edge
    gates = [port for port in ports if port.startswith(("GF_N", "GC_N"))]
    xs = [built.pins[port][1].center().x for port in gates]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)
    assert all(built.pins[port][1].bottom == built.outline.bottom for port in gates)
    inputs = [port for port in ports if port not in gates]
    ys = [built.pins[port][1].center().y for port in inputs]
    assert ys == sorted(ys, reverse=True)
    assert all(built.pins[port][1].left == built.outline.left for port in inputs)

    # macros apart and inside
    boxes = [p.bbox for p in built.placed]
    for first, second in itertools.combinations(boxes, 2):
        assert not first.overlaps(second) and not first.touches(second)
    assert all(built.outline.contains(b.p1) and built.outline.contains(b.p2) for b in boxes)

    orders = {cell: ctrl_schematic.port_order(Path(cells) / f"{cell}.spice", cell) for cell in ctrl.MACROS}
    netlist = ctrl_schematic.parse_verilog(ctrl_netlist.netlist(sizes, "test"), orders)
    routed = built.result.nets
    assert set(routed) == expected_nets(netlist)
    assert all(route.wires for route in routed.values())


@pytest.fixture(scope="module")
def design_built(tech):
    for path in (TOP_GDS, GROUP_GDS):
        assert path.is_file(), f"{path} is missing; make ctrl builds it"
    return ctrl.assemble(DESIGN, TOP_GDS, GROUP_GDS, tech=tech)


def test_design_assembly(design_built, tech):
    check_assembly(design_built, ctrl_netlist.load(DESIGN), tech, ctrl_schematic.CELLS)


def test_fine_groups_sit_beside_ctrl_top(design_built):
    names = [p.name for p in sorted(design_built.placed, key=lambda p: p.x)]
    fine = ctrl_netlist.groups(ctrl_netlist.load(DESIGN)["fine_bits"])
    assert names[0] == "top"
    assert all(name.startswith("fine_") for name in names[1:1 + fine])
    assert all(name.startswith("coarse_") for name in names[1 + fine:])


def test_schematic_ports_follow_the_verilog(tmp_path):
    out = tmp_path / "ctrl.spice"
    assert ctrl_schematic.main(["--sizes", str(DESIGN), "--out", str(out)]) == 0
    line = next(line for line in out.read_text().splitlines() if line.startswith(".subckt"))
    assert line.split()[2:] == verilog_ports(ctrl_netlist.load(DESIGN)) + ["VDD", "VSS"]
    assert out.read_text().startswith(f"* ctrl: generated by {ctrl_schematic.GENERATOR}")


def test_other_sizes_assemble(tmp_path, tech):
    sizes = ctrl_netlist.load(OTHER)
    top, group, cells = stand_ins(tmp_path, sizes, tech)
    built = ctrl.assemble(OTHER, top, group, cells, tech=tech)
    check_assembly(built, sizes, tech, cells)
    assert len(built.placed) == 1 + 3 + 2


def test_macro_schematic_of_other_sizes_fails(tmp_path, tech):
    # the committed ctrl_top has the design's PRESET and PAT widths
    with pytest.raises(ctrl_schematic.NetlistError, match="top.PRESET: 6 bits connected to 5"):
        ctrl.assemble(OTHER, TOP_GDS, GROUP_GDS, tech=tech)


def test_macro_without_a_pin_fails(tmp_path, tech):
    sizes = ctrl_netlist.load(OTHER)
    top, group, cells = stand_ins(tmp_path, sizes, tech, skip=("GCLK_F",))
    with pytest.raises(ctrl.AssemblyError, match="ctrl_top has no pin GCLK_F"):
        ctrl.assemble(OTHER, top, group, cells, tech=tech)


def test_missing_macro_fails(tmp_path, tech):
    with pytest.raises(ctrl.AssemblyError, match="missing; make ctrl builds it"):
        ctrl.assemble(DESIGN, tmp_path / "none.gds", GROUP_GDS, tech=tech)
    assert ctrl.main(["--sizes", str(DESIGN), "--top", str(tmp_path / "none.gds"), "--out",
                      str(tmp_path / "ctrl.gds")]) == 2


# the structural Verilog reader

ORDERS = {"cell": ["A[0]", "A[1]", "A[2]", "B", "Y", "VDD", "VSS"]}


def module(connections, wires="    wire [1:0] w;\n"):
    return f"module m (\n    input wire I,\n    output wire [1:0] O\n);\n{wires}\n    cell u ({connections});\nendmodule\n"


def test_reader_expands_concatenations_and_constants():
    netlist = ctrl_schematic.parse_verilog(module(".A({1'b0, w[1:0]}), .B(1'b1), .Y(O[1])"), ORDERS)
    pins = netlist.instances[0].pins
    assert pins == {"A[0]": "w[0]", "A[1]": "w[1]", "A[2]": "VSS", "B": "VDD", "Y": "O[1]", "VDD": "VDD", "VSS": "VSS"}
    assert netlist.ports == ["I", "O[0]", "O[1]", "VDD", "VSS"]


@pytest.mark.parametrize("connections, message", [
    (".A(w), .B(I), .Y(I)", "3 bits connected to 2"),
    (".A({I, w}), .B(I), .C(I)", "has no pin C"),
    (".A({I, w}), .B(x), .Y(I)", "x is not declared"),
    (".A({I, w}), .B(w[2]), .Y(I)", "out of range"),
    (".A({I, w}), .B(I)", "pins left open: Y"),
    (".A({I, w}), .B(I), .Y(I[0])", "scalar but is indexed"),
    (".A({I, w), .B(I), .Y(I)", "unclosed concatenation"),
    (".A({I, w}), B(I), .Y(I)", "cannot read connection"),
])
def test_reader_refuses_bad_connections(connections, message):
    with pytest.raises(ctrl_schematic.NetlistError, match=re.escape(message)):
        ctrl_schematic.parse_verilog(module(connections), ORDERS)


def test_reader_refuses_a_garbled_statement():
    with pytest.raises(ctrl_schematic.NetlistError, match="cannot read statement"):
        ctrl_schematic.parse_verilog(module(".A({I, w}), .B(I), .Y(I)", "    wire [1:0 w;\n"), ORDERS)



def test_netlist_writer_keeps_an_unchanged_file(tmp_path):
    sizes = ctrl_netlist.load(DESIGN)
    ctrl_netlist.write(sizes, tmp_path, "test")
    files = [tmp_path / "ctrl_sizes.vh", tmp_path / "ctrl.v"]
    for path in files:
        os.utime(path, ns=(10**18, 10**18))
    ctrl_netlist.write(sizes, tmp_path, "test")
    assert [path.stat().st_mtime_ns for path in files] == [10**18, 10**18]

    (tmp_path / "ctrl.v").write_text("module ctrl; endmodule\n")
    os.utime(tmp_path / "ctrl.v", ns=(10**18, 10**18))
    ctrl_netlist.write(sizes, tmp_path, "test")
    assert (tmp_path / "ctrl.v").read_text() == ctrl_netlist.netlist(sizes, "test")
    assert (tmp_path / "ctrl.v").stat().st_mtime_ns != 10**18
