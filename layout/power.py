import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from layout import sizes as sizing
from layout.devices import Rules, box, cuts, draw_mim, draw_mos, draw_tap, snap
from layout.router import Router, RouteError
from layout.tech import Tech

ROOT = Path(__file__).resolve().parent.parent
MODEL = "sky130_fd_pr__pfet_01v8_lvt"
CELLS = ("punit", "parray", "cout")
FULL_LOAD = 2.2e-3


@dataclass
class Unit:
    cell: db.Cell
    pitch: float
    gate: db.DBox
    straps: dict
    bottom: float
    top: float
    well: db.DBox
    columns: list


@dataclass
class Array:
    cell: db.Cell
    rows: int
    columns: int
    pitch_x: float
    pitch_y: float
    centre: tuple
    slots: dict
    pins: dict
    stripes: dict
    buses: dict
    strap_height: float
    bus_cuts: int


def up_to(value, step):
    return round(math.ceil(value / step - 1e-6) * step, 3)


def label(layout, cell, tech, layer, name, shape):
    cell.shapes(layout.layer(*tech.pin_layer(layer))).insert(shape)
    text = db.DText(name, db.DTrans(shape.center().x, shape.center().y))
    cell.shapes(layout.layer(*tech.label_layer(layer))).insert(text)


def via_stack(layout, cell, tech, x, y, vias):
    """Stacked cuts at (x, y) with their landing pads; returns the pads by layer."""
    pads = {}
    for name in vias:
        via = tech.via(name)
        half = via.cut / 2
        cell.shapes(layout.layer(*tech.layer(name))).insert(box(x - half, y - half, x + half, y + half))
        for layer, enclosure in ((via.bottom, via.bottom_enclosure), (via.top, via.top_enclosure)):
            small, large = enclosure
            pad = box(x - half - small, y - half - large, x + half + small, y + half + large)
            pads[layer] = pads[layer] + pad if layer in pads else pad
    for layer, pad in pads.items():
        if layer != "met1":
            cell.shapes(layout.layer(*tech.layer(layer))).insert(pad)
    return pads


def via_array(layout, cell, tech, name, area):
    via = tech.via(name)
    bottom, top = max(via.bottom_enclosure), max(via.top_enclosure)
    margin = max(bottom, top)
    index = layout.layer(*tech.layer(name))
    count = 0
    for x in cuts(area.left, area.right, via.cut, via.spacing, margin):
        for y in cuts(area.bottom, area.top, via.cut, via.spacing, margin):
            cell.shapes(index).insert(box(x, y, x + via.cut, y + via.cut))
            count += 1
    return count


# punit

def punit(layout, tech, sizes):
    rules = Rules(tech)
    cell = layout.create_cell("punit")
    shapes = lambda name: cell.shapes(layout.layer(*tech.layer(name)))
    mos = draw_mos(layout, cell, tech, "xp", MODEL, sizes["unit_w_um"], sizes["unit_l_um"], 0, 0)
    diff = mos.shapes["diff"]
    via1, met2, met3 = tech.via("via"), tech.metal("met2"), tech.metal("met3")

    # source and drain columns wide enough for via1
    column = via1.cut + 2 * via1.bottom_enclosure[0]
    source, drain = mos.pins["s"], mos.pins["d"]
    source = box(source.right - column, source.bottom, source.right, source.top)
    drain = box(drain.left, drain.bottom, drain.left + column, drain.top)
    shapes("met1").insert(source)
    shapes("met1").insert(drain)

    # n-well tap below, tied to the source
    tap_height = rules.licon + 2 * rules.diff_licon
    tap_y = snap(diff.bottom - max(rules.diff_space, 2 * rules.implant) - tap_height / 2, up=False)
    tap = draw_tap(layout, cell, tech, "n", diff.left, tap_y, diff.right)
    shapes("met1").insert(box(source.left, tap["met1"].center().y, source.right, source.bottom + rules.m1_width))
    well = mos.shapes["nwell"] + tap["nwell"]
    shapes("nwell").insert(well)

    # via stacks to the row straps
    vin_y = snap(source.bottom / 2, up=False)
    vout_y = snap(drain.top / 2)
    vin_pads = via_stack(layout, cell, tech, source.center().x, vin_y, ("via", "via2"))
    vout_pads = via_stack(layout, cell, tech, drain.center().x, vout_y, ("via", "via2"))

    # tile pitch on the met2 grid
    m2 = vin_pads["met2"] + vout_pads["met2"]
    pitch = up_to(max(diff.width() + rules.diff_space, tap["tap"].width() + rules.diff_space,
                      drain.right - source.left + rules.m1_space, m2.width() + met2.spacing), met2.pitch)

    # met3 row straps across the tile
    bottom = min(tap["met1"].bottom, source.bottom)
    top = mos.pins["g"].top
    straps = {"VIN": box(-pitch / 2, bottom, pitch / 2, -met3.spacing / 2),
              "VOUT": box(-pitch / 2, met3.spacing / 2, pitch / 2, top)}
    for strap in straps.values():
        shapes("met3").insert(strap)

    label(layout, cell, tech, "met1", "G", mos.pins["g"])
    label(layout, cell, tech, "met3", "VIN", straps["VIN"])
    label(layout, cell, tech, "met3", "VOUT", straps["VOUT"])
    return Unit(cell, pitch, mos.pins["g"], straps, bottom, top, well, [source, drain])


# common-centroid order

def slot_order(rows, columns, pitch_x, pitch_y):
    """Slots (row, column) in the order the code turns them on: mirrored pairs about the centre, spiralling out."""
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2

    def polar(slot):
        dx, dy = (slot[1] - centre_column) * pitch_x, (slot[0] - centre_row) * pitch_y
        return round(dx * dx + dy * dy, 6), math.atan2(dy, dx) % (2 * math.pi)

    order, seen = [], set()
    for slot in sorted(((i, j) for i in range(rows) for j in range(columns)), key=polar):
        if slot in seen:
            continue
        mirror = (rows - 1 - slot[0], columns - 1 - slot[1])
        order.append(slot)
        seen.add(slot)
        if mirror not in seen:
            order.append(mirror)
            seen.add(mirror)
    return order


def assign(order, n_units, beta):
    names = [f"GA{k}" for k in range(beta)] + [f"G{k}" for k in range(n_units)]
    return dict(zip(names, order))


def grid_shape(total, pitch_x, row_pitch):
    """Rows and columns that hold total units in the squarest outline."""
    best = None
    for columns in range(2, total + 1):
        rows = math.ceil(total / columns)
        if rows * columns - total >= columns:
            continue
        width, height = columns * pitch_x, rows * row_pitch(columns)
        key = (max(width, height), rows * columns)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


# parray

def parray(layout, tech, sizes, unit=None):
    unit = unit or punit(layout, tech, sizes)
    cell = layout.create_cell("parray")
    shapes = lambda name: cell.shapes(layout.layer(*tech.layer(name)))
    met1, met2, met3, met4 = (tech.metal(name) for name in ("met1", "met2", "met3", "met4"))
    n_units, beta = sizes["n_units"], sizes["beta"]
    total = n_units + beta
    px = unit.pitch
    height = unit.top - unit.bottom

    # rows leave a channel above the gates with a track for every gate that leaves on one side
    def row_pitch(columns):
        return up_to(height + (math.ceil(columns / 2) + 3) * met1.pitch, met1.pitch)

    rows, columns = grid_shape(total, px, row_pitch)
    py = row_pitch(columns)
    edge = 6 * met2.pitch
    x0 = snap(met2.offset + math.ceil((edge + px / 2) / met2.pitch) * met2.pitch)
    y0 = snap(met1.offset + math.ceil(-unit.bottom / met1.pitch + 2) * met1.pitch)
    xs = [snap(x0 + j * px) for j in range(columns)]
    ys = [snap(y0 + i * py) for i in range(rows)]
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)

    order = slot_order(rows, columns, px, py)
    slots = assign(order, n_units, beta)
    taken = {slot: net for net, slot in slots.items()}
    for (i, j) in taken:
        cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(xs[j], ys[i])))

    # empty slots keep the row straps whole
    for i in range(rows):
        for j in range(columns):
            if (i, j) not in taken:
                for strap in unit.straps.values():
                    shapes("met3").insert(strap.moved(xs[j], ys[i]))

    # one well under the whole array
    well = box(xs[0] + unit.well.left, ys[0] + unit.well.bottom, xs[-1] + unit.well.right, ys[-1] + unit.well.top)
    shapes("nwell").insert(well)
    close_implants(layout, cell, tech)

    # gate channels, one router per row
    pin_length = snap(met1.area / met1.width)
    left_x, right_x = snap(xs[0] - px / 2 - edge), snap(xs[-1] + px / 2 + edge)
    pins = {}
    half = math.ceil(columns / 2)
    for i in range(rows):
        low = ys[i] + unit.gate.bottom - met1.spacing
        high = ys[i] + py + unit.bottom - met1.spacing
        tracks = [met1.offset + k * met1.pitch for k in range(int(low / met1.pitch) - 1, int(high / met1.pitch) + 2)]
        tracks = [t for t in tracks
                  if t - met1.width / 2 - met1.spacing >= ys[i] + unit.top and t + met1.width / 2 + met1.spacing <= high]
        router = Router(tech, (left_x, low, right_x, high), layers=("met1", "met2"))
        for j in range(columns):
            if (i, j) not in taken:
                continue
            net = taken[(i, j)]
            gate = unit.gate.moved(xs[j], ys[i])
            router.add_pin(net, "met1", gate)
            for column in unit.columns:
                router.add_obstacle("met1", column.moved(xs[j], ys[i]))
            k = j if j < half else columns - 1 - j
            y = snap(tracks[k])
            if j < half:
                pin = box(left_x, y - met1.width / 2, left_x + pin_length, y + met1.width / 2)
            else:
                pin = box(right_x - pin_length, y - met1.width / 2, right_x, y + met1.width / 2)
            router.add_pin(net, "met1", pin)
            router.add_net(net)
            pins[net] = pin
        router.route()
        router.draw(layout, cell)
    for net, pin in pins.items():
        shapes("met1").insert(pin)
        label(layout, cell, tech, "met1", net, pin)

    # met4 stripes over the tiles, alternately on VIN and VOUT, joined by met3 buses above and below
    wide = max(met3.wide_spacing or met3.spacing, met4.wide_spacing or met4.spacing)
    bus_height = up_to(met3.wide_width + met3.pitch, met1.pitch)
    bus = {"VOUT": box(left_x, ys[0] + unit.bottom - wide - bus_height, right_x, ys[0] + unit.bottom - wide),
           "VIN": box(left_x, ys[-1] + unit.top + wide, right_x, ys[-1] + unit.top + wide + bus_height)}
    for shape in bus.values():
        shapes("met3").insert(shape)
    stripe_width = snap(px - met4.spacing, up=False)
    stripes = {"VIN": [], "VOUT": []}
    bus_cuts = None
    strap_rows = {net: [strap.moved(0, y) for y in ys] for net, strap in unit.straps.items()}
    for j, x in enumerate(xs):
        net = "VIN" if j % 2 == 0 else "VOUT"
        low = bus["VOUT"].bottom if net == "VOUT" else ys[0] + unit.bottom
        high = bus["VIN"].top if net == "VIN" else ys[-1] + unit.top
        stripe = box(x - stripe_width / 2, low, x + stripe_width / 2, high)
        shapes("met4").insert(stripe)
        stripes[net].append(stripe)
        for strap in strap_rows[net] + [bus[net]]:
            cross = box(stripe.left, strap.bottom, stripe.right, strap.top)
            count = via_array(layout, cell, tech, "via3", cross)
        bus_cuts = count if bus_cuts is None else min(bus_cuts, count)

    label(layout, cell, tech, "met3", "VIN", bus["VIN"])
    label(layout, cell, tech, "met3", "VOUT", bus["VOUT"])
    return Array(cell, rows, columns, px, py, centre, {net: (xs[j], ys[i]) for net, (i, j) in slots.items()},
                 pins, stripes, bus, unit.straps["VIN"].height(), bus_cuts)


def close_implants(layout, cell, tech):
    # Implants and markers of neighbouring tiles leave gaps narrower than their spacing rule, so they are bridged.
    spaces = {"nsdm": tech.rule("nsdm.1"), "psdm": tech.rule("psdm.1"), "lvtn": tech.rule("lvtn.2")}
    for name, space in spaces.items():
        index = layout.layer(*tech.layer(name))
        half = tech.to_dbu(space / 2)
        drawn = db.Region(cell.begin_shapes_rec(index)).merged()
        closed = drawn.sized(half).sized(-half)
        cell.shapes(index).insert(closed - drawn)


def strap_drop(tech, array, current=FULL_LOAD, n_units=None):
    """IR drop in volts from the port to the farthest unit of one rail at the full-load current.

    The bus is fed at its centre label and each half carries half the current to its stripes; each stripe feeds
    its rows along its length; the row strap carries one unit's current over at most one tile. Loads spread
    evenly along a bus or a stripe, so that run drops I R / 2.
    """
    rs3, rs4 = tech.sheet_resistance("met3"), tech.sheet_resistance("met4")
    stripes = len(array.stripes["VIN"])
    stripe = array.stripes["VIN"][0]
    bus = array.buses["VIN"]
    unit_current = current / (n_units or len(array.slots))
    parts = {
        "bus": current / 2 * rs3 * (bus.width() / 2) / bus.height() / 2,
        "bus via3": current / stripes * tech.cut_resistance("via3") / array.bus_cuts,
        "stripe": current / stripes * rs4 * stripe.height() / stripe.width() / 2,
        "strap": unit_current * rs3 * array.pitch_x / array.strap_height,
        "unit vias": unit_current * (tech.cut_resistance("via") + tech.cut_resistance("via2")),
    }
    parts["total"] = sum(parts.values())
    return parts


# cout

def cout(layout, tech, sizes):
    cell = layout.create_cell("cout")
    shapes = lambda name: cell.shapes(layout.layer(*tech.layer(name)))
    count, w, l = sizes["cout_units"], sizes["cout_unit_w_um"], sizes["cout_unit_l_um"]
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    space = tech.rule("capm.2a")
    px, py = snap(w + space), snap(l + space)
    via = tech.via("via3")
    plates = []
    for k in range(count):
        i, j = divmod(k, columns)
        plates.append(draw_mim(layout, cell, tech, j * px, i * py, w, l, cut_space=4 * (via.cut + via.spacing)))

    # one bottom plate under every unit
    capm = box(min(p["capm"].left for p in plates), min(p["capm"].bottom for p in plates),
               max(p["capm"].right for p in plates), max(p["capm"].top for p in plates))
    enclosure = tech.rule("capm.3")
    tab = up_to(tech.metal("met3").wide_width, tech.grid)
    bottom = box(capm.left - enclosure, capm.bottom - enclosure - tab, capm.right + enclosure, capm.top + enclosure)
    shapes("met3").insert(bottom)

    # top plates joined by met4 bars across the gaps, which keeps met4 off the bottom plate elsewhere
    bar = up_to(tech.metal("met4").wide_width, tech.grid)
    for k, plate in enumerate(plates):
        i, j = divmod(k, columns)
        cover = plate["met4"]
        right = k + 1 if j + 1 < columns and k + 1 < count else None
        above = k + columns if k + columns < count else None
        if right is not None:
            y = cover.center().y
            shapes("met4").insert(box(cover.right, y - bar / 2, plates[right]["met4"].left, y + bar / 2))
        if above is not None:
            x = cover.center().x
            shapes("met4").insert(box(x - bar / 2, cover.top, x + bar / 2, plates[above]["met4"].bottom))
    label(layout, cell, tech, "met4", "VOUT", plates[count // 2]["met4"])
    label(layout, cell, tech, "met3", "VSS", box(bottom.left, bottom.bottom, bottom.right, capm.bottom - enclosure))
    return cell, plates


def build(sizes, tech=None, cells=CELLS):
    tech = tech or Tech.load()
    built = {}
    for name in cells:
        layout = db.Layout()
        layout.dbu = tech.dbu
        if name == "punit":
            built[name] = (layout, punit(layout, tech, sizes))
        elif name == "parray":
            built[name] = (layout, parray(layout, tech, sizes))
        elif name == "cout":
            built[name] = (layout, cout(layout, tech, sizes))
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.power")
    parser.add_argument("--sizes", default=str(sizing.DESIGN))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"), help="folder for CELL.gds")
    parser.add_argument("--cells", nargs="*", default=list(CELLS), choices=CELLS)
    parser.add_argument("--drop", action="store_true", help="print the strap IR drop of parray")
    args = parser.parse_args(argv)
    try:
        sizes = sizing.load(args.sizes)
        built = build(sizes, cells=args.cells)
    except sizing.SizeError as error:
        print(f"power: {error}", file=sys.stderr)
        return 2
    except RouteError as error:
        print(f"power: routing failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (layout, _) in built.items():
        layout.write(str(out / f"{name}.gds"))
        print(f"power: wrote {out / f'{name}.gds'}")
    if args.drop and "parray" in built:
        array = built["parray"][1]
        for part, value in strap_drop(Tech.load(), array, n_units=sizes["n_units"]).items():
            print(f"power: {part} drop {value * 1e6:.1f} uV per rail")
    return 0


if __name__ == "__main__":
    sys.exit(main())
