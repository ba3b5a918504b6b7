import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from dldo_sizer.sizing import OUTPUT as DESIGN
from dldo_sizer.sizing import SizingError, load_design
from layout import core_schematic
from layout.ctrl import AssemblyError, steps, up_to
from layout.devices import box
from layout.power import label
from layout.router import Router, RouteError, widened
from layout.tech import Tech, TechError, pdk_root

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
CELLS = ROOT / "cells"
KIT = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
ROUTING = ("met1", "met2", "met3", "met4")
CUTS = ("via", "via2", "via3")
MACROS = ("parray", "cout", "cmp")
DRAWN = ("VIN", "VOUT")
FIRST = ("up_latch", "upb_latch", "CLK_REG", "CLK", "UP", "VREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5",
         "VOUT", "VDD", "VSS", "aux_gate")


def kit_gds():
    return pdk_root() / KIT / "gds" / "sky130_fd_sc_hd.gds"


def kit_spice():
    return pdk_root() / KIT / "spice" / "sky130_fd_sc_hd.spice"


@dataclass
class Macro:
    name: str
    cell: db.Cell
    bbox: db.DBox
    pins: dict
    obstacles: list
    wells: list
    outline: db.DBox
    mim: db.DBox = None


@dataclass
class Placed:
    name: str
    macro: Macro
    x: float
    y: float
    nets: dict

    @property
    def bbox(self):
        return self.macro.bbox.moved(self.x, self.y)

    def pin(self, name):
        return [(layer, shape.moved(self.x, self.y)) for layer, shape in self.macro.pins.get(name, [])]


@dataclass
class Plan:
    """Spaces in um around the cells."""
    edge: float = 4.0
    channel: float = 18.0
    fan: float = 30.0
    gap: float = 6.0
    strap: float = 4.0

    def wider(self, factor):
        return Plan(*(round(value * factor, 3) for value in (self.edge, self.channel, self.fan, self.gap)),
                    self.strap)


@dataclass
class Assembly:
    layout: db.Layout
    cell: db.Cell
    outline: db.DBox
    placed: list
    pins: dict
    power: dict
    wells: dict
    result: object = None
    timing: dict = field(default_factory=dict)
    plan: object = None


# schematic

def read_subckts(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            subckts[current] = {"ports": words[2:], "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            subckts[current]["body"].append(words)
    return subckts


def port_order(path, name):
    path = Path(path)
    if not path.is_file():
        raise AssemblyError(f"{path} is missing")
    subckts = read_subckts(path.read_text(errors="replace"))
    if name not in subckts:
        raise AssemblyError(f"{path} has no subcircuit {name}")
    return subckts[name]["ports"]


def instances(sizes, cells):
    """Instance name, cell and pin-to-net map of every instance of dldo_core."""
    core = read_subckts(core_schematic.netlist(sizes, "design"))["dldo_core"]
    orders = {name: port_order(Path(cells) / f"{name}.spice", name) for name in MACROS}
    for name in (core_schematic.CLOCK_BUFFER, core_schematic.DECISION_BUFFER):
        orders[name] = port_order(kit_spice(), name)
    found = []
    for words in core["body"]:
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if cell not in orders:
            raise AssemblyError(f"{name}: no port order for {cell}")
        if len(nodes) != len(orders[cell]):
            raise AssemblyError(f"{name}: {len(nodes)} nodes for the {len(orders[cell])} ports of {cell}")
        found.append((name, cell, dict(zip(orders[cell], nodes))))
    return core["ports"], found


# cells

def read_cell(layout, path, name, tech, layers=ROUTING, hint="make layout builds it"):
    """Copies cell name from path into layout; returns its labelled pins, obstacles and n-wells."""
    path = Path(path)
    if not path.is_file():
        raise AssemblyError(f"{path} is missing; {hint}")
    source = db.Layout()
    source.read(str(path))
    top = source.cell(name)
    if top is None:
        raise AssemblyError(f"{path} has no cell {name}")
    if abs(source.dbu - layout.dbu) > 1e-12:
        raise AssemblyError(f"{path} has a database unit of {source.dbu}, not {layout.dbu}")
    for index in top.called_cells():
        if layout.cell(source.cell(index).name) is not None:
            raise AssemblyError(f"{path}: a cell {source.cell(index).name} is already in the assembly")
    cell = layout.create_cell(name)
    cell.copy_tree(top)

    pins = {}
    for layer in layers:
        shapes = source.find_layer(*tech.pin_layer(layer))
        texts = source.find_layer(*tech.label_layer(layer))
        if texts is None:
            continue
        boxes = [s.dbbox() for s in top.shapes(shapes).each() if not s.is_text()] if shapes is not None else []
        for shape in top.shapes(texts).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            found = [b for b in boxes if b.contains(point)]
            if not found:
                raise AssemblyError(f"{path}: label {shape.text_string} on {layer} lies on no pin shape")
            pins.setdefault(shape.text_string, []).extend((layer, b) for b in found if (layer, b) not in
                                                          pins.get(shape.text_string, []))

    obstacles = []
    for layer in ROUTING + CUTS:
        index = source.find_layer(*tech.layer(layer))
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        taken = db.Region()
        for pin, shapes in pins.items():
            for pin_layer, pin_box in shapes:
                if pin_layer == layer:
                    touching = region.interacting(db.Region(pin_box.to_itype(source.dbu))) - taken
                    taken += touching
                    obstacles += [(layer, b.to_dtype(source.dbu), pin) for b in _boxes(touching)]
        obstacles += [(layer, b.to_dtype(source.dbu), None) for b in _boxes(region - taken)]

    wells = []
    index = source.find_layer(*tech.layer("nwell"))
    if index is not None:
        wells = [p.bbox().to_dtype(source.dbu) for p in db.Region(top.begin_shapes_rec(index)).merged().each()]
    mim = None
    index = source.find_layer(*tech.layer("capm"))
    if index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty():
        mim = db.Region(top.begin_shapes_rec(index)).bbox().to_dtype(source.dbu)

    # a kit cell's site is its standard-cell area, which the n-well overhangs
    outline = top.dbbox()
    for marker in (("prBoundary", "boundary"), ("areaid", "standardc")):
        index = source.find_layer(*tech.gds(*marker))
        if index is not None and not top.shapes(index).is_empty():
            outline = db.Region(top.shapes(index)).bbox().to_dtype(source.dbu)
            break
    return Macro(name, cell, top.dbbox(), pins, obstacles, wells, outline, mim)


def _boxes(region):
    for polygon in region.each():
        if polygon.is_box():
            yield polygon.bbox()
        else:
            for piece in polygon.decompose_trapezoids():
                yield piece.bbox()


def kit_pin(macro, name, tech):
    """The li1 pin piece of a kit cell nearest the middle of the row, with an mcon and a met1 pad on it."""
    pieces = [shape for layer, shape in macro.pins.get(name, []) if layer == "li1"]
    if not pieces:
        raise AssemblyError(f"{macro.name} has no li1 pin {name}")
    middle = macro.outline.center().y
    piece = min(pieces, key=lambda b: (abs(b.center().y - middle), b.center().x))
    mcon = tech.via("mcon")
    half = mcon.cut / 2 + max(mcon.top_enclosure)
    area = tech.metal("met1").area
    half = max(half, up_to(math.sqrt(area) / 2, tech.grid))
    centre = piece.center()
    cut = box(centre.x - mcon.cut / 2, centre.y - mcon.cut / 2, centre.x + mcon.cut / 2, centre.y + mcon.cut / 2)
    return cut, box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)


# placement

def place(macros, kit, plan, tech, row):
    step_x, step_y = steps(tech)
    parray, cout, cmp = macros["parray"], macros["cout"], macros["cmp"]
    spots = {}

    # comparator at the bottom left, the capacitor beside it on the bottom edge, the array above the capacitor
    cmp_x = up_to(plan.edge + plan.gap - cmp.bbox.left, step_x)
    cmp_y = up_to(plan.edge - cmp.bbox.bottom, step_y)
    spots["cmp"] = (cmp_x, cmp_y)
    cmp_box = cmp.bbox.moved(cmp_x, cmp_y)
    cout_x = up_to(cmp_box.right + plan.gap - cout.bbox.left, step_x)
    spots["cout"] = (cout_x, -cout.bbox.bottom)
    cout_box = cout.bbox.moved(*spots["cout"])
    parray_x = up_to(cout_box.center().x - parray.bbox.center().x, step_x)
    parray_y = up_to(cout_box.top + plan.gap - parray.bbox.bottom, step_y)
    spots["parray"] = (parray_x, parray_y)
    parray_box = parray.bbox.moved(parray_x, parray_y)

    # buffer row over the comparator's decision outputs
    x = up_to(cmp_box.center().x + 0.2 * cmp_box.width(), tech.metal("met2").pitch)
    y = up_to(cmp_box.top + plan.gap / 2 + 0.24, tech.metal("met1").pitch)
    for name, cell in row:
        spots[name] = (x, y)
        x = round(x + kit[cell].outline.width(), 3)
    row_box = box(spots[row[0][0]][0], y - 0.24, x, y + 2.96)

    # straps on the right, VOUT inside, VIN outside
    spacing = max(tech.metal("met4").wide_spacing, 1.0)
    vout_x = up_to(max(parray_box.right + plan.channel, cout_box.right + plan.gap), step_x)
    vin_x = up_to(vout_x + plan.strap + spacing, step_x)
    right = up_to(vin_x + plan.strap + plan.edge, step_x)
    top = up_to(parray_box.top + plan.fan, step_y)
    outline = db.DBox(0, 0, right, top)
    if parray_box.left - plan.channel < 0 or row_box.right > outline.right:
        raise AssemblyError("the cells do not fit the outline")
    return spots, outline, {"VOUT": vout_x, "VIN": vin_x}


# pins of the cell

def gate_pins(ports, outline, centre, tech, most=3):
    """met2 pins of the gate lines on the top edge in port order, centred over the array."""
    met2 = tech.metal("met2")
    length = up_to(met2.area / met2.width, tech.grid)
    usable = outline.width() - 2 * met2.pitch
    pitch = max(met2.pitch, min(most * met2.pitch, usable / len(ports)))
    pitch = round(math.floor(pitch / met2.pitch + 1e-9) * met2.pitch, 3)
    start = centre - (len(ports) - 1) * pitch / 2
    start = max(start, outline.left + met2.pitch)
    start = min(start, outline.right - met2.pitch - (len(ports) - 1) * pitch)
    start = met2.offset + round((start - met2.offset) / met2.pitch) * met2.pitch
    pins = {}
    for k, net in enumerate(ports):
        x = round(start + k * pitch, 3)
        if x - met2.width / 2 < outline.left or x + met2.width / 2 > outline.right:
            raise AssemblyError(f"gate pin {net} falls outside the cell")
        pins[net] = ("met2", box(x - met2.width / 2, outline.top - length, x + met2.width / 2, outline.top))
    return pins


def input_pins(ports, outline, centre, tech):
    """met3 pins of the digital and reference ports on the left edge, in port order from the top."""
    met3 = tech.metal("met3")
    length = up_to(met3.area / met3.width, tech.grid)
    pitch = 4 * met3.pitch
    first = centre + (len(ports) - 1) * pitch / 2
    first = met3.offset + round((first - met3.offset) / met3.pitch) * met3.pitch
    pins = {}
    for k, net in enumerate(ports):
        y = round(first - k * pitch, 3)
        if y - met3.width / 2 < outline.bottom or y + met3.width / 2 > outline.top:
            raise AssemblyError(f"input pin {net} falls outside the cell")
        pins[net] = ("met3", box(outline.left, y - met3.width / 2, outline.left + length, y + met3.width / 2))
    return pins


# power

def power_shapes(array, cap, outline, straps, plan, tech):
    """met4 of VIN and VOUT: a bar along each bus of the array, a strap from each bar to the bottom edge and links
    from the VOUT bar to the top row of the capacitor."""
    met4 = tech.metal("met4")
    buses = {}
    for net in DRAWN:
        found = [shape for layer, shape in array.pin(net) if layer == "met3"]
        if not found:
            raise AssemblyError(f"parray has no met3 {net} bus")
        buses[net] = max(found, key=lambda b: b.area())

    # each bar stops short of the other rail's stripe ends by the wide spacing and 0.1 um more
    inset = 0.1
    vin_right, vout_right = straps["VIN"] + plan.strap, straps["VOUT"] + plan.strap
    bars = {"VIN": box(buses["VIN"].left, buses["VIN"].bottom + inset, vin_right, buses["VIN"].top),
            "VOUT": box(buses["VOUT"].left, buses["VOUT"].bottom, vout_right, buses["VOUT"].top - inset)}
    found = {net: [bars[net], box(straps[net], outline.bottom, straps[net] + plan.strap, bars[net].top)]
             for net in DRAWN}

    region = db.Region()
    for layer, shape, _ in cap.macro.obstacles:
        if layer == "met4":
            region.insert(shape.moved(cap.x, cap.y).to_itype(tech.dbu))
    region = region.merged()
    if region.is_empty():
        raise AssemblyError("cout has no met4 top plate")
    top = region.bbox().top
    slab = region & db.Region(db.Box(region.bbox().left, top - tech.to_dbu(1.0), region.bbox().right, top))
    width = up_to(met4.wide_width, tech.grid)
    for polygon in slab.each():
        piece = polygon.bbox().to_dtype(tech.dbu)
        half = min(width, piece.width()) / 2
        centre = tech.snap(piece.center().x)
        found["VOUT"].append(box(centre - half, piece.bottom, centre + half, bars["VOUT"].bottom))
    return found


def draw_power(layout, cell, tech, found):
    index = layout.layer(*tech.layer("met4"))
    for shapes in found.values():
        for shape in shapes:
            cell.shapes(index).insert(shape)


# wells

def well_gap(wells):
    """Least distance in um between n-wells of different nets, None when every well is on one net."""
    least = None
    nets = sorted(wells)
    for i, first in enumerate(nets):
        for second in nets[i + 1:]:
            for a in wells[first]:
                for b in wells[second]:
                    dx = max(a.left - b.right, b.left - a.right, 0.0)
                    dy = max(a.bottom - b.top, b.bottom - a.top, 0.0)
                    gap = math.hypot(dx, dy) if not a.overlaps(b) else 0.0
                    least = gap if least is None else min(least, gap)
    return least


def check_wells(wells, tech):
    least = well_gap(wells)
    space = tech.rule("nwell.2a")
    if least is not None and least < space - 1e-9:
        raise AssemblyError(f"n-wells of different nets are {least:.3f} um apart, under the {space} um of nwell.2a")
    return least


# assembly

def row_cells(instances):
    row, kit = [], set()
    taps = 0
    for name, cell, _ in instances:
        if cell.startswith("sky130_fd_sc_hd__"):
            row += [(f"tap{taps}", TAP), (name, cell)]
            taps += 1
            kit.add(cell)
    return row + [(f"tap{taps}", TAP)], kit | {TAP}


def assemble(sizes_path=DESIGN, gds=GDS, cells=CELLS, plan=None, tech=None, log=None, tries=3):
    """Builds the assembly, with every space half as wide again after each failed route."""
    return widened(lambda tried: build(sizes_path, gds, cells, tried, tech, log), plan or Plan(), tries, log)


def build(sizes_path, gds, cells, plan, tech=None, log=None):
    tech = tech or Tech.load()
    started = time.monotonic()
    sizes = load_design(sizes_path, core_schematic.KEYS)
    ports, found = instances(sizes, cells)

    layout = db.Layout()
    layout.dbu = tech.dbu
    macros = {name: read_cell(layout, Path(gds) / f"{name}.gds", name, tech) for name in MACROS}
    row, kit_names = row_cells(found)
    library = kit_gds()
    kit = {name: read_cell(layout, library, name, tech, layers=("li1", "met1"), hint="PDK_ROOT must hold sky130A")
           for name in sorted(kit_names)}
    cell = layout.create_cell("dldo_core")

    spots, outline, straps = place(macros, kit, plan, tech, row)
    placed = {}
    for name, cell_name, nets in found:
        if cell_name in MACROS:
            placed[name] = Placed(name, macros[cell_name], *spots[cell_name], nets)
            continue

        # the taps tie every well of the row to VPWR and its substrate to VGND
        if nets["VPB"] != nets["VPWR"] or nets["VNB"] != nets["VGND"]:
            raise AssemblyError(f"{name}: a row cell needs VPB on VPWR and VNB on VGND")
        placed[name] = Placed(name, kit[cell_name], *spots[name], nets)
    supplies = {(p.nets["VPWR"], p.nets["VGND"]) for p in placed.values() if p.macro in kit.values()}
    if len(supplies) != 1:
        raise AssemblyError("the cells of the row differ in their VPWR and VGND nets")
    row_power, row_ground = supplies.pop()
    for name, cell_name in row:
        if name not in placed:
            placed[name] = Placed(name, kit[cell_name], *spots[name], {"VPWR": row_power, "VGND": row_ground})
    for p in placed.values():
        cell.insert(db.DCellInstArray(p.macro.cell.cell_index(), db.DTrans(p.x, p.y)))
    by_cell = {p.macro.name: p for p in placed.values()}
    array, cap, comparator = (by_cell[name] for name in MACROS)

    # wells of different nets apart
    wells = {}
    for p in placed.values():
        net = p.nets["VIN"] if p is array else p.nets.get("VPB") or p.nets.get("VDD") or p.nets.get("VPWR")
        for well in p.macro.wells:
            wells.setdefault(net, []).append(well.moved(p.x, p.y))
    check_wells(wells, tech)

    # ports
    gates = core_schematic.gate_ports(sizes)
    inputs = [port for port in ports if port not in gates and port not in ("VIN", "VOUT", "VDD", "VSS")]
    pins = gate_pins(gates, outline, array.bbox.center().x, tech)
    pins |= input_pins(inputs, outline, comparator.bbox.center().y + 4, tech)
    power = power_shapes(array, cap, outline, straps, plan, tech)
    for net in DRAWN:
        strap = power[net][1]
        pins[net] = ("met4", box(strap.left, outline.bottom, strap.right, outline.bottom + strap.width()))
    vdd_x = up_to(comparator.bbox.left + 2, steps(tech)[0])
    pins["VDD"] = ("met4", box(vdd_x, outline.bottom, vdd_x + plan.strap, outline.bottom + plan.strap))
    tab = [shape for layer, shape in cap.pin("VSS") if layer == "met3"]
    if not tab:
        raise AssemblyError("cout has no met3 VSS pin")
    tab = min(tab, key=lambda b: b.bottom)
    pins["VSS"] = ("met3", box(tab.left, outline.bottom, tab.right, tab.top))
    missing = [port for port in ports if port not in pins]
    if missing:
        raise AssemblyError(f"ports without a pin: {' '.join(missing)}")

    # router nets
    nets = {}

    def add(net, layer, shape):
        nets.setdefault(net, [])
        if (layer, shape) not in nets[net]:
            nets[net].append((layer, shape))

    pads = []
    rails = {}
    for p in placed.values():
        if p.macro in kit.values():
            for pin, net in p.nets.items():
                if pin in ("VPWR", "VGND"):
                    for layer, shape, owner in p.macro.obstacles:
                        if layer == "met1" and owner == pin:
                            rails.setdefault(net, []).append(shape.moved(p.x, p.y))
                elif pin in ("A", "X"):
                    cut, pad = kit_pin(p.macro, pin, tech)
                    cut, pad = cut.moved(p.x, p.y), pad.moved(p.x, p.y)
                    pads.append((cut, pad))
                    add(net, "met1", pad)
            continue
        for pin, shapes in p.macro.pins.items():
            net = p.nets.get(pin)
            if net is None:
                raise AssemblyError(f"{p.name}: pin {pin} of {p.macro.name} is not in the schematic")
            if net == "VIN" or (net == "VOUT" and p is not comparator):
                continue
            for layer, shape in p.pin(pin)[:1]:
                add(net, layer, shape)
    for net, shapes in rails.items():
        add(net, "met1", box(min(s.left for s in shapes), min(s.bottom for s in shapes),
                             max(s.right for s in shapes), max(s.top for s in shapes)))
    for net, (layer, shape) in pins.items():
        if net == "VIN":
            continue
        add(net, layer, shape)
    load_time = time.monotonic()

    # obstacles, owned by the net of the pin that they touch
    router = Router(tech, (outline.left, outline.bottom, outline.right, outline.top), layers=ROUTING)
    for p in placed.values():
        for layer, shape, pin in p.macro.obstacles:
            net = p.nets.get(pin) if pin is not None else None
            router.add_obstacle(layer, shape.moved(p.x, p.y), net if net in nets else None)
    depth = max(max(shape.width(), shape.height()) for name, shapes in array.macro.pins.items()
                for layer, shape in shapes if layer == "met1") + tech.grid
    for layer in ROUTING:
        router.add_obstacle(layer, array.bbox.enlarged(-depth, -depth))
    for layer in ("met1", "met2", "met4"):
        router.add_obstacle(layer, cap.bbox)

    # other met3 keeps the MIM spacing from the bottom plate, and only VSS reaches its tab below the plates
    keep = max(tech.rule("capm.11"), tech.rule("capm.2b_a")) + tech.grid - tech.metal("met3").spacing
    if cap.macro.mim is None:
        raise AssemblyError("cout has no capm")
    mim = cap.macro.mim.moved(cap.x, cap.y)
    ring = cap.bbox.enlarged(keep, keep)
    router.add_obstacle("met3", ring, "VSS")
    router.add_obstacle("met3", box(ring.left, mim.bottom - keep - tech.metal("met3").spacing, ring.right, ring.top))
    # the comparator senses VOUT at the port, away from the drop along the bar and strap
    for shape in power["VIN"]:
        router.add_obstacle("met4", shape)
    for shape in power["VOUT"]:
        router.add_obstacle("met4", shape, "VOUT")
    for net, shapes in nets.items():
        router.add_net(net, shapes)
    setup_time = time.monotonic()
    if log:
        log(f"{len(nets)} nets on a {outline.width():.2f} x {outline.height():.2f} um cell")
    order = [net for net in FIRST if net in nets]
    result = router.route(order=order)
    route_time = time.monotonic()
    router.draw(layout, cell)

    for cut, pad in pads:
        cell.shapes(layout.layer(*tech.layer("mcon"))).insert(cut)
        cell.shapes(layout.layer(*tech.layer("met1"))).insert(pad)
    draw_power(layout, cell, tech, power)
    for net, (layer, shape) in pins.items():
        cell.shapes(layout.layer(*tech.layer(layer))).insert(shape)
        label(layout, cell, tech, layer, net, shape)
    cell.shapes(layout.layer(*tech.gds("prBoundary", "boundary"))).insert(outline)

    timing = {"read": load_time - started, "obstacles": setup_time - load_time, "route": route_time - setup_time,
              "total": time.monotonic() - started}
    return Assembly(layout, cell, outline, list(placed.values()), pins, power, wells, result, timing, plan)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.core", description="place and route dldo_core")
    parser.add_argument("--sizes", default=str(DESIGN), help="design file (default %(default)s)")
    parser.add_argument("--gds", default=str(GDS), help="folder of parray.gds, cout.gds and cmp.gds")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the subcircuits' schematics")
    parser.add_argument("--out", default=str(GDS / "dldo_core.gds"))
    args = parser.parse_args(argv)
    log = lambda text: print(f"core: {text}", flush=True)
    try:
        built = assemble(args.sizes, args.gds, args.cells, log=log)
    except (SizingError, AssemblyError, TechError) as error:
        print(f"core: {error}", file=sys.stderr)
        return 2
    except RouteError as error:
        print(f"core: routing failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    built.layout.write(str(out))
    result = built.result
    log(f"wrote {out}, {built.outline.width():.2f} x {built.outline.height():.2f} um, {len(result.nets)} routed nets, "
        f"{result.wirelength:.0f} um of wire, {result.via_count} vias, {result.attempts} attempts")
    log(" ".join(f"{step} {seconds:.1f} s" for step, seconds in built.timing.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
