import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from dldo_sizer.sizing import SizingError
from layout import ctrl_netlist
from layout.ctrl_schematic import CELLS, SUPPLIES, NetlistError, port_order, parse_verilog
from layout.devices import box
from layout.power import label, via_array
from layout.router import Router, RouteError, widened
from layout.tech import Tech, TechError

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
MACROS = ("ctrl_top", "ctrl_group")
ROUTING = ("met1", "met2", "met3", "met4")
CUTS = ("via", "via2", "via3")
SPINE = ("gclk_f", "upq_f", "load_f", "gclk_c", "upq_c", "load_c", "RST_N", "CLK", "UP")


class AssemblyError(Exception):
    pass


@dataclass
class Macro:
    name: str
    cell: db.Cell
    bbox: db.DBox
    pins: dict
    supplies: dict
    obstacles: list


@dataclass
class Placed:
    name: str
    macro: Macro
    x: float
    y: float

    @property
    def bbox(self):
        return self.macro.bbox.moved(self.x, self.y)


@dataclass
class Assembly:
    layout: db.Layout
    cell: db.Cell
    outline: db.DBox
    placed: list
    pins: dict
    straps: dict
    pads: dict
    result: object = None
    timing: dict = field(default_factory=dict)
    plan: object = None


@dataclass
class Plan:
    """Channel widths in um around the row of macros."""
    margin: float = 8.0
    gap: float = 8.0
    above: float = 10.0
    below: float = 20.0

    def wider(self, factor):
        return Plan(*(round(value * factor, 3) for value in (self.margin, self.gap, self.above, self.below)))


# macros

def _boxes(region):
    for polygon in region.each():
        if polygon.is_box():
            yield polygon.bbox()
        else:
            for piece in polygon.decompose_trapezoids():
                yield piece.bbox()


def read_macro(layout, path, name, tech, layers=ROUTING, hint="make ctrl builds it"):
    """Copies cell name from path into layout; returns its pins, labelled supply straps and obstacles."""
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

    # library cells that both macros hold are shared, so they must be equal
    for index in top.called_cells():
        other = source.cell(index)
        own = layout.cell(other.name)
        if own is not None and not _same_cell(source, other, layout, own):
            raise AssemblyError(f"{path}: cell {other.name} differs from the one already read")
    if layout.cell(name) is not None:
        raise AssemblyError(f"{path}: a cell {name} is already in the assembly")
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    layout.read(str(path), options)
    cell = layout.cell(name)

    boundary = source.find_layer(*tech.gds("prBoundary", "boundary"))
    outline = None
    if boundary is not None and not top.shapes(boundary).is_empty():
        outline = db.Region(top.shapes(boundary)).bbox().to_dtype(source.dbu)
    outline = outline or top.dbbox()

    pins, supplies = {}, {}
    for layer in layers:
        shapes = source.find_layer(*tech.pin_layer(layer))
        texts = source.find_layer(*tech.label_layer(layer))
        if texts is None:
            continue
        boxes = [s.dbbox() for s in top.shapes(shapes).each() if not s.is_text()] if shapes is not None else []
        for shape in top.shapes(texts).each():
            if not shape.is_text():
                continue
            text = shape.dtext
            point = db.DPoint(text.x, text.y)
            found = [b for b in boxes if b.contains(point)]
            if not found:
                raise AssemblyError(f"{path}: label {text.string} on {layer} lies on no pin shape")
            if text.string in SUPPLIES:
                supplies.setdefault(text.string, []).extend(found)
            else:
                pins.setdefault(text.string, []).extend((layer, b) for b in found)

    obstacles = []
    for layer in ROUTING + CUTS:
        index = source.find_layer(*tech.layer(layer))
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        owned = []
        if layer in ROUTING:
            for pin, shapes in pins.items():
                for pin_layer, pin_box in shapes:
                    if pin_layer == layer:
                        owned.append((pin, db.Region(pin_box.to_itype(source.dbu))))
        taken = db.Region()
        for pin, pin_region in owned:
            touching = region.interacting(pin_region)
            taken += touching
            obstacles += [(layer, b.to_dtype(source.dbu), pin) for b in _boxes(touching)]
        obstacles += [(layer, b.to_dtype(source.dbu), None) for b in _boxes(region - taken)]
    return Macro(name, cell, outline, pins, supplies, obstacles)


def _same_cell(layout_a, cell_a, layout_b, cell_b):
    for index in layout_a.layer_indexes():
        info = layout_a.get_info(index)
        other = layout_b.find_layer(info)
        mine = db.Region(cell_a.begin_shapes_rec(index))
        theirs = db.Region(cell_b.begin_shapes_rec(other)) if other is not None else db.Region()
        if not (mine ^ theirs).is_empty():
            return False
    return True


# placement

def steps(tech):
    """Placement steps in x and y that keep every macro's tracks on the router's tracks."""
    vertical = [tech.to_dbu(tech.metal(n).pitch) for n in ROUTING if not tech.metal(n).horizontal]
    horizontal = [tech.to_dbu(tech.metal(n).pitch) for n in ROUTING if tech.metal(n).horizontal]
    return tech.um(math.lcm(*vertical)), tech.um(math.lcm(*horizontal))


def up_to(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 3)


def place(instances, macros, plan, tech):
    """One row, in netlist order: ctrl_top, then the fine groups, then the coarse groups."""
    step_x, step_y = steps(tech)
    placed = []
    x = up_to(plan.margin, step_x)
    y = up_to(plan.below, step_y)
    for instance in instances:
        macro = macros[instance.cell]
        left = up_to(x - macro.bbox.left, step_x)
        placed.append(Placed(instance.name, macro, left, round(y - macro.bbox.bottom, 3)))
        x = placed[-1].bbox.right + plan.gap
    right = up_to(placed[-1].bbox.right + plan.margin, step_x)
    top = up_to(max(p.bbox.top for p in placed) + plan.above, step_y)
    return placed, db.DBox(0, 0, right, top)


# cell pins

def gate_pins(placed, netlist, ports, tech, outline):
    """met2 pins of the gate lines on the bottom edge, in port order, each group's bits below that group."""
    met2 = tech.metal("met2")
    length = up_to(met2.area / met2.width, tech.grid)
    members = {p.name: p for p in placed}
    owner = {}
    for instance in netlist.instances:
        if instance.cell != "ctrl_group":
            continue
        for pin, net in instance.pins.items():
            if pin.startswith("GATE_N[") and net in ports:
                owner[net] = instance.name
    pins = {}
    for name in dict.fromkeys(owner.values()):
        nets = [net for net in ports if owner.get(net) == name]
        span = members[name].bbox
        pitch = max(met2.pitch, min(4 * met2.pitch, (span.width() - 2 * met2.pitch) / len(nets)))
        pitch = round(math.floor(pitch / met2.pitch) * met2.pitch, 3)
        start = span.center().x - (len(nets) - 1) * pitch / 2
        start = met2.offset + round((start - met2.offset) / met2.pitch) * met2.pitch
        for k, net in enumerate(nets):
            x = round(start + k * pitch, 3)
            if x - met2.width / 2 < outline.left or x + met2.width / 2 > outline.right:
                raise AssemblyError(f"gate pin {net} falls outside the cell")
            pins[net] = ("met2", box(x - met2.width / 2, outline.bottom, x + met2.width / 2, outline.bottom + length))
    return pins


def input_pins(placed, ports, tech, outline):
    """met3 pins of the inputs on the left edge, in port order from the top, beside ctrl_top."""
    met3 = tech.metal("met3")
    length = up_to(met3.area / met3.width, tech.grid)
    pitch = 4 * met3.pitch
    top = next(p for p in placed if p.macro.name == "ctrl_top").bbox
    first = top.center().y + (len(ports) - 1) * pitch / 2
    first = met3.offset + round((first - met3.offset) / met3.pitch) * met3.pitch
    pins = {}
    for k, net in enumerate(ports):
        y = round(first - k * pitch, 3)
        if y - met3.width / 2 < outline.bottom or y + met3.width / 2 > outline.top:
            raise AssemblyError(f"input pin {net} falls outside the cell")
        pins[net] = ("met3", box(outline.left, y - met3.width / 2, outline.left + length, y + met3.width / 2))
    return pins


# power

def straps(placed, tech, outline, count=4):
    """met5 straps across the row, VDD and VSS in turn, over the span that every macro's supply straps share."""
    met5, via4 = tech.metal("met5"), tech.via("via4")
    width = up_to(2 * via4.cut + via4.spacing + 2 * max(via4.top_enclosure), tech.grid)
    low = max(min(s.bottom for net in SUPPLIES for s in p.macro.supplies[net]) + p.y for p in placed)
    high = min(max(s.top for net in SUPPLIES for s in p.macro.supplies[net]) + p.y for p in placed)
    pitch = (high - low) / count
    if pitch < width + met5.spacing:
        raise AssemblyError(f"the supply straps of the macros share {high - low:.2f} um, too little for {count} straps")
    found = {net: [] for net in SUPPLIES}
    for k in range(count):
        centre = tech.snap(low + (k + 0.5) * pitch)
        found[SUPPLIES[k % 2]].append(box(outline.left, centre - width / 2, outline.right, centre + width / 2))
    return found


def draw_power(layout, cell, tech, placed, found):
    for net, bars in found.items():
        for bar in bars:
            cell.shapes(layout.layer(*tech.layer("met5"))).insert(bar)
            for p in placed:
                for strap in p.macro.supplies[net]:
                    strap = strap.moved(p.x, p.y)
                    crossing = strap & bar
                    if crossing.empty() or via_array(layout, cell, tech, "via4", crossing) == 0:
                        raise AssemblyError(f"{p.name}: no via4 fits where the {net} strap crosses met5")
            label(layout, cell, tech, "met5", net, box(bar.left, bar.bottom, bar.left + bar.height(), bar.top))


def channels(placed, outline):
    """x ranges of the vertical channels: the margins and the gaps between macros."""
    edges = [outline.left] + [v for p in placed for v in (p.bbox.left, p.bbox.right)] + [outline.right]
    return [(edges[k], edges[k + 1]) for k in range(0, len(edges), 2)]


def tie_pads(ties, placed, found, tech, outline, clearance=2.0):
    """A met4 pad under a met5 strap of the right supply for every tie net, nearest to the centre of its pins."""
    met4, via4 = tech.metal("met4"), tech.via("via4")
    half = up_to(via4.cut / 2 + max(via4.bottom_enclosure), tech.grid)
    spacing = 2 * half + 4 * met4.pitch
    candidates = {net: [] for net in SUPPLIES}
    for left, right in channels(placed, outline):
        first = math.ceil((left + clearance + half - met4.offset) / met4.pitch)
        last = math.floor((right - clearance - half - met4.offset) / met4.pitch)
        for k in range(first, last + 1):
            x = round(met4.offset + k * met4.pitch, 3)
            for net, bars in found.items():
                for bar in bars:
                    candidates[net].append(db.DPoint(x, bar.center().y))
    taken, pads = [], {}
    for name, (net, point) in ties.items():
        free = [c for c in candidates[net] if all(abs(c.x - t.x) >= spacing or abs(c.y - t.y) >= spacing for t in taken)]
        if not free:
            raise AssemblyError(f"no room for the {net} tie pad of {name}")
        best = min(free, key=lambda c: abs(c.x - point.x) + abs(c.y - point.y))
        taken.append(best)
        pads[name] = (net, box(best.x - half, best.y - half, best.x + half, best.y + half))
    return pads


def draw_pads(layout, cell, tech, pads):
    via4 = tech.via("via4")
    for net, pad in pads.values():
        cell.shapes(layout.layer(*tech.layer("met4"))).insert(pad)
        centre = pad.center()
        cell.shapes(layout.layer(*tech.layer("via4"))).insert(
            box(centre.x - via4.cut / 2, centre.y - via4.cut / 2, centre.x + via4.cut / 2, centre.y + via4.cut / 2))


# assembly

def router_nets(netlist, placed, pins):
    """Router nets: every ctrl net with its macro pins and cell pin, and for each macro one net of its pins tied to
    a supply."""
    where = {p.name: p for p in placed}
    nets, ties = {}, {}
    for net, members in netlist.nets().items():
        shapes = []
        for name, pin in members:
            p = where[name]
            if pin in SUPPLIES:
                continue
            if pin not in p.macro.pins:
                raise AssemblyError(f"{p.macro.name} has no pin {pin} (needed by {name})")
            layer, shape = p.macro.pins[pin][0]
            shape = shape.moved(p.x, p.y)
            if net in SUPPLIES:
                ties.setdefault(f"{net}:{name}", (net, []))[1].append((layer, shape))
            else:
                shapes.append((layer, shape))
        if net in pins:
            shapes.append(pins[net])
        if net not in SUPPLIES and len(shapes) >= 2:
            nets[net] = shapes
    return nets, ties


def assemble(sizes_path, top_gds, group_gds, cells=CELLS, plan=None, tech=None, log=None, tries=3):
    """Builds the assembly, with channels half as wide again after each failed route."""
    return widened(lambda tried: build(sizes_path, top_gds, group_gds, cells, tried, tech, log), plan or Plan(),
                   tries, log, "channels")


def build(sizes_path, top_gds, group_gds, cells, plan, tech=None, log=None):
    tech = tech or Tech.load()
    started = time.monotonic()
    sizes = ctrl_netlist.load(sizes_path)
    orders = {cell: port_order(Path(cells) / f"{cell}.spice", cell) for cell in MACROS}
    netlist = parse_verilog(ctrl_netlist.netlist(sizes, sizes_path), orders)

    layout = db.Layout()
    layout.dbu = tech.dbu
    macros = {"ctrl_top": read_macro(layout, top_gds, "ctrl_top", tech),
              "ctrl_group": read_macro(layout, group_gds, "ctrl_group", tech)}
    for macro in macros.values():
        for net in SUPPLIES:
            if not macro.supplies.get(net):
                raise AssemblyError(f"{macro.name} has no labelled met4 {net} strap")
    cell = layout.create_cell("ctrl")
    placed, outline = place(netlist.instances, macros, plan, tech)
    for p in placed:
        cell.insert(db.DCellInstArray(p.macro.cell.cell_index(), db.DTrans(p.x, p.y)))

    gates = [port for port in netlist.ports if port.startswith(("GF_N[", "GC_N["))]
    inputs = [port for port in netlist.ports if port not in gates and port not in SUPPLIES]
    pins = gate_pins(placed, netlist, gates, tech, outline)
    missing = [port for port in gates if port not in pins]
    if missing:
        raise AssemblyError(f"gate lines on no group: {' '.join(missing)}")
    pins |= input_pins(placed, inputs, tech, outline)
    found = straps(placed, tech, outline)
    nets, ties = router_nets(netlist, placed, pins)
    centres = {}
    for name, (net, shapes) in ties.items():
        points = [shape.center() for _, shape in shapes]
        centres[name] = (net, db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points)))
    pads = tie_pads(centres, placed, found, tech, outline)
    load_time = time.monotonic()

    # macro shapes on a pin belong to the router net of that pin
    owner = {}
    for net, shapes in nets.items():
        for layer, shape in shapes:
            owner[(layer, shape)] = net
    for name, (_, shapes) in ties.items():
        for layer, shape in shapes:
            owner[(layer, shape)] = name
    router = Router(tech, (outline.left, outline.bottom, outline.right, outline.top), layers=ROUTING)
    for p in placed:
        for layer, shape, pin in p.macro.obstacles:
            net = None
            if pin is not None:
                pin_layer, pin_shape = p.macro.pins[pin][0]
                net = owner.get((pin_layer, pin_shape.moved(p.x, p.y)))
            router.add_obstacle(layer, shape.moved(p.x, p.y), net)

        # routes stay outside the macros, and only the pins reach past the edge
        depth = max(max(shape.width(), shape.height()) for shapes in p.macro.pins.values() for _, shape in shapes)
        core = p.bbox.enlarged(-depth - tech.grid, -depth - tech.grid)
        for layer in ROUTING:
            router.add_obstacle(layer, core)
    for net, shapes in nets.items():
        router.add_net(net, shapes)
    for name, (_, shapes) in ties.items():
        router.add_net(name, shapes + [("met4", pads[name][1])])
    setup_time = time.monotonic()
    if log:
        log(f"{len(nets)} nets and {len(ties)} ties on a {outline.width():.2f} x {outline.height():.2f} um cell, "
            f"{sum(len(p.macro.obstacles) for p in placed)} obstacles")
    order = [net for net in SPINE if net in nets]
    result = router.route(order=order)
    route_time = time.monotonic()
    router.draw(layout, cell)

    for net, (layer, shape) in pins.items():
        cell.shapes(layout.layer(*tech.layer(layer))).insert(shape)
        label(layout, cell, tech, layer, net, shape)
    draw_pads(layout, cell, tech, pads)
    draw_power(layout, cell, tech, placed, found)
    cell.shapes(layout.layer(*tech.gds("prBoundary", "boundary"))).insert(outline)
    timing = {"read": load_time - started, "obstacles": setup_time - load_time, "route": route_time - setup_time,
              "total": time.monotonic() - started}
    return Assembly(layout, cell, outline, placed, pins, found, pads, result, timing, plan)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.ctrl", description="place and route the ctrl register assembly")
    parser.add_argument("--sizes", default=str(ctrl_netlist.DESIGN), help="design file (default %(default)s)")
    parser.add_argument("--top", default=str(GDS / "ctrl_top.gds"), help="ctrl_top macro (default %(default)s)")
    parser.add_argument("--group", default=str(GDS / "ctrl_group.gds"), help="ctrl_group macro (default %(default)s)")
    parser.add_argument("--cells", default=str(CELLS), help="folder of ctrl_top.spice and ctrl_group.spice")
    parser.add_argument("--out", default=str(GDS / "ctrl.gds"))
    args = parser.parse_args(argv)
    log = lambda text: print(f"ctrl: {text}", flush=True)
    try:
        built = assemble(args.sizes, args.top, args.group, args.cells, log=log)
    except (SizingError, NetlistError, AssemblyError, TechError) as error:
        print(f"ctrl: {error}", file=sys.stderr)
        return 2
    except RouteError as error:
        print(f"ctrl: routing failed: {error}", file=sys.stderr)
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
