import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from dldo_sizer.sizing import OUTPUT as DESIGN
from dldo_sizer.sizing import SizingError, load_design
from layout import dldo_schematic
from layout.core import ROUTING, Placed, read_cell, read_subckts
from layout.ctrl import AssemblyError, draw_pads, read_macro, steps, tie_pads, up_to
from layout.ctrl_schematic import SUPPLIES, NetlistError
from layout.devices import box
from layout.power import label
from layout.router import Router, RouteError, widened
from layout.tech import Tech, TechError

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
CELLS = dldo_schematic.CELLS
CORE, CTRL = dldo_schematic.CORE, dldo_schematic.CTRL
DRAWN = ("VIN", "VOUT")
FIRST = ("CLK_REG", "UP", "VDD", "VSS")


@dataclass
class Plan:
    """Spaces in um around the two macros."""
    margin: float = 12.0
    edge: float = 4.0
    below: float = 6.8
    gap: float = 1.36

    def wider(self, factor):
        return Plan(*(round(value * factor, 3) for value in (self.margin, self.edge, self.below)), self.gap)


@dataclass
class Line:
    net: str
    top: db.DBox
    bottom: db.DBox
    level: float = None
    shapes: list = field(default_factory=list)

    @property
    def shift(self):
        return round(self.bottom.center().x - self.top.center().x, 3)


@dataclass
class Assembly:
    layout: db.Layout
    cell: db.Cell
    outline: db.DBox
    placed: list
    pins: dict
    probes: dict
    lines: list
    straps: dict
    ports: list
    nets: dict
    result: object = None
    timing: dict = field(default_factory=dict)
    plan: object = None


# schematic

def instances(sizes, cells):
    """Instance name, cell and pin-to-net map of both instances of dldo, and the ports of dldo."""
    orders = dldo_schematic.cell_orders(cells)
    top = read_subckts(dldo_schematic.netlist(sizes, orders, "design"))["dldo"]
    found = []
    for words in top["body"]:
        name, nodes, cell = words[0], words[1:-1], words[-1]
        found.append((name, cell, dict(zip(orders[cell], nodes))))
    return top["ports"], found


# macros

def inner(macro, tech):
    """The macro's box less the depth of the pins on each edge, which the routes of the block stay out of."""
    # the router keeps the wide spacing from so large a block, which must not stop a fill at a pin
    margin = tech.grid + max(tech.metal(name).wide_spacing - tech.metal(name).spacing for name in ROUTING)
    bbox = macro.bbox
    depth = {"left": 0.0, "bottom": 0.0, "right": 0.0, "top": 0.0}
    for shapes in macro.pins.values():
        for layer, shape in shapes:
            if layer not in ROUTING:
                continue
            for edge, touches, extent in (("left", shape.left <= bbox.left, shape.width()),
                                          ("right", shape.right >= bbox.right, shape.width()),
                                          ("bottom", shape.bottom <= bbox.bottom, shape.height()),
                                          ("top", shape.top >= bbox.top, shape.height())):
                if touches:
                    depth[edge] = max(depth[edge], extent + margin)
    return db.DBox(bbox.left + depth["left"], bbox.bottom + depth["bottom"], bbox.right - depth["right"],
                   bbox.top - depth["top"])


def gate_lines(ctrl, core, nets):
    """Each gate net with its ctrl pin and core pin, left to right; both rows must run in the same order."""
    lines = []
    for net in nets["gates"]:
        top = [shape for layer, shape in ctrl.pin(nets["ctrl"][net]) if layer == "met2"]
        bottom = [shape for layer, shape in core.pin(nets["core"][net]) if layer == "met2"]
        if not top or not bottom:
            raise AssemblyError(f"gate line {net} has no met2 pin on {'ctrl' if not top else 'dldo_core'}")
        lines.append(Line(net, min(top, key=lambda b: b.bottom), max(bottom, key=lambda b: b.top)))
    for row in ("top", "bottom"):
        xs = [getattr(line, row).center().x for line in lines]
        if xs != sorted(xs) or len(set(xs)) != len(xs):
            raise AssemblyError(f"the gate pins of {'ctrl' if row == 'top' else 'dldo_core'} are not in net order")
    return lines


def levels(shifts):
    """Heights needed by a river route: every line that moves takes a level of its own within its half."""
    return max(sum(shift > 0 for shift in shifts), sum(shift < 0 for shift in shifts))


def place_core(ctrl_xs, core_xs, step):
    """Core offset in x, on the placement step, with the fewest levels and then the shortest jogs."""
    best = None
    for top, bottom in zip(ctrl_xs, core_xs):
        for offset in (up_to(top - bottom, step), up_to(top - bottom - step, step)):
            shifts = [round(b + offset - t, 3) for t, b in zip(ctrl_xs, core_xs)]
            key = (levels(shifts), sum(abs(s) for s in shifts), offset)
            best = key if best is None or key < best else best
    return best[2]


def place(ctrl, core, nets, plan, tech):
    step_x, step_y = steps(tech)
    met3 = tech.metal("met3")
    ctrl_x = up_to(plan.margin - ctrl.bbox.left, step_x)
    probe_ctrl = Placed(CTRL, ctrl, ctrl_x, 0.0, {})
    probe_core = Placed(CORE, core, 0.0, 0.0, {})
    lines = gate_lines(probe_ctrl, probe_core, nets)
    core_x = place_core([line.top.center().x for line in lines], [line.bottom.center().x for line in lines], step_x)
    core_y = up_to(plan.below - core.bbox.bottom, step_y)
    if core_x + core.bbox.left < plan.margin:
        raise AssemblyError("the core would reach into the left margin")

    # one met3 track a level, from the core's top edge up to ctrl's bottom edge
    shifts = [round(line.bottom.center().x + core_x - line.top.center().x, 3) for line in lines]
    count = levels(shifts)
    floor = core_y + core.bbox.top + plan.gap
    first = met3.offset + up_to(floor - met3.offset, met3.pitch)
    last = first + max(count - 1, 0) * met3.pitch
    ctrl_y = up_to(last + plan.gap - ctrl.bbox.bottom, step_y)
    right = up_to(max(ctrl_x + ctrl.bbox.right, core_x + core.bbox.right) + plan.edge, step_x)
    outline = db.DBox(0, 0, right, ctrl_y + ctrl.bbox.top)
    return (ctrl_x, ctrl_y), (core_x, core_y), first, outline


# the channel of gate lines

def river(lines, first, tech):
    """met2 verticals with one met3 jog a line. The lines that move right climb from the leftmost, those that move
    left from the rightmost, so no vertical ever meets another line's level."""
    met2, met3, via2 = tech.metal("met2"), tech.metal("met3"), tech.via("via2")
    pitch = met3.pitch
    right = [line for line in lines if line.shift > 0]
    left = [line for line in reversed(lines) if line.shift < 0]
    for group in (right, left):
        for k, line in enumerate(group):
            line.level = round(first + k * pitch, 3)

    half = met2.width / 2
    pad_x = via2.cut / 2 + via2.bottom_enclosure[0]
    pad_y = via2.cut / 2 + via2.bottom_enclosure[1]
    bar = max(met3.width, via2.cut + 2 * max(via2.top_enclosure)) / 2
    for line in lines:
        top_x, bottom_x = line.top.center().x, line.bottom.center().x
        low, high = line.bottom.bottom, line.top.top
        if line.level is None:
            line.shapes = [("met2", box(top_x - half, low, top_x + half, high))]
            continue
        y = line.level
        line.shapes = [("met2", box(top_x - half, y, top_x + half, high)),
                       ("met2", box(bottom_x - half, low, bottom_x + half, y))]
        for x in (top_x, bottom_x):
            line.shapes += [("met2", box(x - pad_x, y - pad_y, x + pad_x, y + pad_y)),
                            ("via2", box(x - via2.cut / 2, y - via2.cut / 2, x + via2.cut / 2, y + via2.cut / 2))]
        start, end = min(top_x, bottom_x) - bar, max(top_x, bottom_x) + bar
        short = up_to(met3.area / (2 * bar), tech.grid) - (end - start)
        if short > 0:
            start, end = tech.snap(start - short / 2 - tech.grid), tech.snap(end + short / 2 + tech.grid)
        line.shapes.append(("met3", box(start, y - bar, end, y + bar)))
    return lines


def probe_shape(line, tech):
    """A piece of the line's own met2 in the channel, between its jog and ctrl."""
    half = tech.metal("met2").width / 2
    x = line.top.center().x
    low = line.level + tech.metal("met3").width if line.level is not None else line.bottom.top
    return "met2", box(x - half, low, x + half, line.top.bottom)


# pins and power

def edge_pins(ports, placed, nets, outline, tech):
    """met3 pins on the left edge of the block, each at the height of the macro pin that it feeds."""
    met3 = tech.metal("met3")
    length = up_to(met3.area / met3.width, tech.grid)
    pins = {}
    for port in ports:
        for p in placed:
            pin = next((pin for pin, net in p.nets.items() if net == port), None)
            shapes = [shape for layer, shape in p.pin(pin) if layer == "met3"] if pin else []
            if shapes:
                centre = shapes[0].center().y
                pins[port] = ("met3", box(outline.left, centre - met3.width / 2, outline.left + length,
                                          centre + met3.width / 2))
                break
        else:
            raise AssemblyError(f"input {port} reaches no met3 pin of a macro")
    return pins


def strap_ends(ctrl, outline):
    """met5 from the left edge of the block onto the left end of every supply strap of ctrl."""
    found = {}
    for net in SUPPLIES:
        ends = [shape.moved(ctrl.x, ctrl.y) for shape in ctrl.macro.supplies.get(net, [])]
        if not ends:
            raise AssemblyError(f"ctrl has no labelled met5 {net} strap")
        found[net] = [box(outline.left, end.bottom, end.right, end.top) for end in sorted(ends, key=lambda b: b.bottom)]
    return found


def rail_feet(core, outline, tech):
    """The core's VIN and VOUT straps carried down to the bottom edge of the block."""
    found = {}
    for net in DRAWN:
        pieces = [shape for layer, shape in core.pin(net) if layer == "met4"]
        if not pieces:
            raise AssemblyError(f"dldo_core has no met4 {net} strap")
        foot = min(pieces, key=lambda b: b.bottom)
        found[net] = box(foot.left, outline.bottom, foot.right, foot.top)
    return found


# assembly

def assemble(sizes_path=DESIGN, gds=GDS, cells=CELLS, plan=None, tech=None, log=None, tries=3):
    """Builds the assembly, with every margin half as wide again after each failed route."""
    return widened(lambda tried: build(sizes_path, gds, cells, tried, tech, log), plan or Plan(), tries, log,
                   "margins")


def build(sizes_path, gds, cells, plan, tech=None, log=None):
    tech = tech or Tech.load()
    started = time.monotonic()
    sizes = load_design(sizes_path, dldo_schematic.KEYS)
    ports, found = instances(sizes, cells)
    by_cell = {cell: pins for _, cell, pins in found}
    gates = dldo_schematic.gate_nets(sizes)
    nets = {"gates": gates, "ctrl": {net: pin for pin, net in by_cell[CTRL].items()},
            "core": {net: pin for pin, net in by_cell[CORE].items()}}

    # the core first, since read_cell refuses a kit cell that is already there
    layout = db.Layout()
    layout.dbu = tech.dbu
    core = read_cell(layout, Path(gds) / f"{CORE}.gds", CORE, tech)
    ctrl = read_macro(layout, Path(gds) / f"{CTRL}.gds", CTRL, tech, layers=ROUTING + ("met5",),
                      hint="make layout builds it")
    cell = layout.create_cell("dldo")

    ctrl_at, core_at, first, outline = place(ctrl, core, nets, plan, tech)
    names = {cell_name: name for name, cell_name, _ in found}
    placed = [Placed(names[CORE], core, *core_at, by_cell[CORE]), Placed(names[CTRL], ctrl, *ctrl_at, by_cell[CTRL])]
    core_placed, ctrl_placed = placed
    for p in placed:
        cell.insert(db.DCellInstArray(p.macro.cell.cell_index(), db.DTrans(p.x, p.y)))

    lines = river(gate_lines(ctrl_placed, core_placed, nets), first, tech)
    probes = {line.net: probe_shape(line, tech) for line in lines if line.net in ports}

    # block pins
    inputs = [port for port in dldo_schematic.pins(sizes) if port not in DRAWN + SUPPLIES]
    pins = edge_pins(inputs, placed, nets, outline, tech)
    feet = rail_feet(core_placed, outline, tech)
    for net in DRAWN:
        foot = feet[net]
        pins[net] = ("met4", box(foot.left, outline.bottom, foot.right, outline.bottom + foot.width()))
    ends = strap_ends(ctrl_placed, outline)
    for net in SUPPLIES:
        end = ends[net][0]
        pins[net] = ("met5", box(end.left, end.bottom, end.left + end.height(), end.top))
    anchors = {net: (net, db.DPoint(outline.left, outline.bottom)) for net in SUPPLIES}
    pads = tie_pads(anchors, [ctrl_placed], ends, tech, outline)

    # router nets: macro pins, block pins on met3, and the supply pads under the met5 ends
    routed = {}
    for p in placed:
        for pin, net in p.nets.items():
            if net in gates or net in DRAWN or (p is ctrl_placed and net in SUPPLIES):
                continue
            shapes = [(layer, shape) for layer, shape in p.pin(pin) if layer in ROUTING]
            if not shapes:
                raise AssemblyError(f"{p.macro.name} has no pin {pin} on met1 to met4")
            routed.setdefault(net, []).append(shapes[0])
    for net, (layer, shape) in pins.items():
        if layer in ROUTING and net not in DRAWN:
            routed.setdefault(net, []).append((layer, shape))
    for net, (_, pad) in pads.items():
        routed[net].append(("met4", pad))
    missing = [net for net, shapes in routed.items() if len(shapes) < 2]
    if missing:
        raise AssemblyError(f"nets with a single pin: {' '.join(missing)}")
    load_time = time.monotonic()

    # obstacles near the macro edges, owned by the net of the pin that they touch
    router = Router(tech, (outline.left, outline.bottom, outline.right, outline.top), layers=ROUTING)
    for p in placed:
        core_box = inner(p.macro, tech)
        for layer, shape, pin in p.macro.obstacles:
            if core_box.contains(shape.p1) and core_box.contains(shape.p2):
                continue
            net = p.nets.get(pin) if pin is not None else None
            router.add_obstacle(layer, shape.moved(p.x, p.y), net if net in routed else None)
        for layer in ROUTING:
            router.add_obstacle(layer, core_box.moved(p.x, p.y))

    # met3 keeps the MIM spacing from the plates of cout, and only VSS reaches its tab
    if core.mim is not None:
        keep = max(tech.rule("capm.11"), tech.rule("capm.2b_a")) + tech.grid
        router.add_obstacle("met3", core.mim.moved(core_placed.x, core_placed.y).enlarged(keep, keep), "VSS")
    channel = db.DBox(min(min(l.top.left, l.bottom.left) for l in lines) - plan.gap, core_placed.bbox.top,
                      max(max(l.top.right, l.bottom.right) for l in lines) + plan.gap, ctrl_placed.bbox.bottom)
    for layer in ROUTING:
        router.add_obstacle(layer, channel)
    for foot in feet.values():
        router.add_obstacle("met4", foot)
    for net, shapes in routed.items():
        router.add_net(net, shapes)
    setup_time = time.monotonic()
    if log:
        log(f"{len(routed)} nets and {len(lines)} gate lines on a {outline.width():.2f} x {outline.height():.2f} um "
            f"cell")
    result = router.route(order=[net for net in FIRST if net in routed])
    route_time = time.monotonic()
    router.draw(layout, cell)

    # probe of the decision on its own longest wire
    wires = [(layer, db.DBox(*shape)) for layer, shape in result.nets["UP"].wires if layer in ("met2", "met3", "met4")]
    probes["UP"] = max(wires, key=lambda item: max(item[1].width(), item[1].height()))

    for line in lines:
        for layer, shape in line.shapes:
            cell.shapes(layout.layer(*tech.layer(layer))).insert(shape)
    for foot in feet.values():
        cell.shapes(layout.layer(*tech.layer("met4"))).insert(foot)
    for bars in ends.values():
        for bar in bars:
            cell.shapes(layout.layer(*tech.layer("met5"))).insert(bar)
    draw_pads(layout, cell, tech, pads)
    for net, (layer, shape) in (pins | probes).items():
        if layer in ROUTING and net not in DRAWN:
            cell.shapes(layout.layer(*tech.layer(layer))).insert(shape)
        label(layout, cell, tech, layer, net, shape)
    cell.shapes(layout.layer(*tech.gds("prBoundary", "boundary"))).insert(outline)

    timing = {"read": load_time - started, "obstacles": setup_time - load_time, "route": route_time - setup_time,
              "total": time.monotonic() - started}
    return Assembly(layout, cell, outline, placed, pins, probes, lines, ends, ports, nets, result, timing, plan)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.dldo", description="place and route the block dldo")
    parser.add_argument("--sizes", default=str(DESIGN), help="design file (default %(default)s)")
    parser.add_argument("--gds", default=str(GDS), help="folder of dldo_core.gds and ctrl.gds")
    parser.add_argument("--cells", default=str(CELLS), help="folder of dldo_core.spice and ctrl.spice")
    parser.add_argument("--out", default=str(GDS / "dldo.gds"))
    args = parser.parse_args(argv)
    log = lambda text: print(f"dldo: {text}", flush=True)
    try:
        built = assemble(args.sizes, args.gds, args.cells, log=log)
    except (SizingError, NetlistError, AssemblyError, TechError) as error:
        print(f"dldo: {error}", file=sys.stderr)
        return 2
    except RouteError as error:
        print(f"dldo: routing failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    built.layout.write(str(out))
    result = built.result
    moved = sum(line.level is not None for line in built.lines)
    log(f"wrote {out}, {built.outline.width():.2f} x {built.outline.height():.2f} um "
        f"({built.outline.width() * built.outline.height():.0f} um2), {len(result.nets)} routed nets, "
        f"{result.wirelength:.0f} um of wire, {result.via_count} vias, {result.attempts} attempts; "
        f"{len(built.lines)} gate lines, {moved} with a jog")
    log(" ".join(f"{step} {seconds:.1f} s" for step, seconds in built.timing.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
