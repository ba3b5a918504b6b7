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
CELLS = ("punit", "punit_coarse", "parray", "cout")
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
    obstacles: list
    cuts: dict


@dataclass
class Array:
    cell: db.Cell
    rows: list
    columns: int
    pitch_x: float
    ys: list
    centre: tuple
    slots: dict
    weights: dict
    units: dict
    pins: dict
    stripes: dict
    buses: dict
    bus_cuts: int
    strap_cuts: list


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


# units

def unit_cell(layout, tech, name, w, l):
    rules = Rules(tech)
    cell = layout.create_cell(name)
    shapes = lambda layer: cell.shapes(layout.layer(*tech.layer(layer)))
    mos = draw_mos(layout, cell, tech, "xp", MODEL, w, l, 0, 0)
    diff = mos.shapes["diff"]
    via1, via2 = tech.via("via"), tech.via("via2")
    met2, met3 = tech.metal("met2"), tech.metal("met3")

    # source and drain columns wide enough for via1
    column = via1.cut + 2 * via1.bottom_enclosure[0]
    source, drain = mos.pins["s"], mos.pins["d"]
    source = box(source.right - column, source.bottom, source.right, source.top)
    drain = box(drain.left, drain.bottom, drain.left + column, drain.top)

    # n-well tap below, tied to the source
    tap_height = rules.licon + 2 * rules.diff_licon
    tap_y = snap(diff.bottom - max(rules.diff_space, 2 * rules.implant) - tap_height / 2, up=False)
    tap = draw_tap(layout, cell, tech, "n", diff.left, tap_y, diff.right)
    well = mos.shapes["nwell"] + tap["nwell"]
    shapes("nwell").insert(well)

    # via columns: VOUT on the upper drain, VIN on the lower source and its tie to the tap
    stack = snap(max(via1.cut + 2 * via1.bottom_enclosure[1], via2.cut + 2 * via2.bottom_enclosure[1]))
    pad_inset = via2.bottom_enclosure[1] - via2.top_enclosure[1]
    top = mos.pins["g"].top

    def column_cuts(region, via):
        return cuts(region.bottom, region.top, via.cut, via.spacing, via.bottom_enclosure[1])

    def plan(space):
        gap = snap(space - 2 * pad_inset)
        vout_low = snap(min(gap / 2, drain.top - stack), up=False)
        vin_high = snap(vout_low - gap, up=False)
        vin_low = snap(min(source.bottom, vin_high - stack), up=False)
        regions = {"VIN": box(source.left, vin_low, source.right, vin_high),
                   "VOUT": box(drain.left, vout_low, drain.right, drain.top)}
        grow = via2.cut / 2 + via2.top_enclosure[1]
        split = max(column_cuts(regions["VIN"], via2)) + via2.cut / 2 + grow
        if min(column_cuts(regions["VOUT"], via2)) + via2.cut / 2 - grow < split + space - 1e-9:
            raise ValueError(f"{name}: VIN and VOUT via pads closer than the met3 spacing")
        bottom = min(tap["met1"].bottom, vin_low)
        straps = {"VIN": box(-0.5, bottom, 0.5, split), "VOUT": box(-0.5, split + space, 0.5, top)}
        return regions, straps

    # a strap wider than the wide width needs the wide spacing to its neighbour
    regions, straps = plan(met3.spacing)
    if max(strap.height() for strap in straps.values()) > met3.wide_width:
        regions, straps = plan(met3.wide_spacing)

    source = source + box(source.left, min(regions["VIN"].bottom, tap["met1"].center().y), source.right, source.bottom)
    shapes("met1").insert(source)
    shapes("met1").insert(drain)
    m2_half = max(via1.cut / 2 + via1.top_enclosure[0], via2.cut / 2 + via2.bottom_enclosure[0])
    counts, strips = {}, []
    for net, region in regions.items():
        x = region.center().x
        strip = box(x - m2_half, region.bottom, x + m2_half, region.top)
        shapes("met2").insert(strip)
        strips.append(strip)
        counts[net] = {}
        for via in (via1, via2):
            ys = column_cuts(region, via)
            for y in ys:
                shapes(via.name).insert(box(x - via.cut / 2, y, x + via.cut / 2, y + via.cut))
            counts[net][via.name] = len(ys)

    # tile pitch on the met2 grid
    pitch = up_to(max(diff.width() + rules.diff_space, tap["tap"].width() + rules.diff_space,
                      drain.right - source.left + rules.m1_space, strips[1].right - strips[0].left + met2.spacing),
                  met2.pitch)

    # met3 row straps across the tile
    straps = {net: box(-pitch / 2, strap.bottom, pitch / 2, strap.top) for net, strap in straps.items()}
    for strap in straps.values():
        shapes("met3").insert(strap)
    bottom = straps["VIN"].bottom

    label(layout, cell, tech, "met1", "G", mos.pins["g"])
    label(layout, cell, tech, "met3", "VIN", straps["VIN"])
    label(layout, cell, tech, "met3", "VOUT", straps["VOUT"])
    obstacles = [("met1", source), ("met1", drain)] + [("met2", strip) for strip in strips]
    return Unit(cell, pitch, mos.pins["g"], straps, bottom, top, well, obstacles, counts)


def punit(layout, tech, sizes):
    return unit_cell(layout, tech, "punit", sizes["unit_w_um"], sizes["unit_l_um"])


def punit_coarse(layout, tech, sizes):
    return unit_cell(layout, tech, "punit_coarse", sizing.coarse_width(sizes), sizes["unit_l_um"])


# common-centroid order

def mirrored_pairs(slots, centre):
    """Slots in groups ordered outward from centre: mirrored pairs, and the slot at the centre on its own."""
    cx, cy = centre

    def polar(slot):
        dx, dy = slot[0] - cx, slot[1] - cy
        return round(dx * dx + dy * dy, 6), round(math.atan2(dy, dx) % (2 * math.pi), 9)

    place = {(round(x, 6), round(y, 6)): key for key, (x, y) in slots.items()}
    groups, seen = [], set()
    for key in sorted(slots, key=lambda key: polar(slots[key])):
        if key in seen:
            continue
        x, y = slots[key]
        mirror = place.get((round(2 * cx - x, 6), round(2 * cy - y, 6)))
        seen.add(key)
        if mirror is None or mirror == key or mirror in seen:
            groups.append((key,))
        else:
            groups.append((key, mirror))
            seen.add(mirror)
    return groups


def assign(groups, kinds):
    """Names for the slots of each kind in turn, two by two on mirrored pairs.

    An odd unit goes last in its kind, on the nearest lone slot or on one half of the next pair;
    the other half is then left for the next kind's odd unit.
    """
    pairs = [group for group in groups if len(group) == 2]
    singles = [group[0] for group in groups if len(group) == 1]
    names = {}
    for prefix, count in kinds:
        taken = []
        for _ in range(count // 2):
            if not pairs:
                raise ValueError(f"no room for the {prefix} units")
            taken += list(pairs.pop(0))
        if count % 2:
            if singles:
                taken.append(singles.pop(0))
            elif pairs:
                first, second = pairs.pop(0)
                taken.append(first)
                singles.append(second)
            else:
                raise ValueError(f"no room for the {prefix} units")
        names.update({f"{prefix}{k}": slot for k, slot in enumerate(taken)})
    return names


def row_kinds(fine_rows, coarse_rows):
    half = ["coarse"] * (coarse_rows // 2)
    return half + ["fine"] * fine_rows + half


def row_positions(kinds, units, channel, pitch, y0):
    """Row origins with a gate channel of at least channel above every row, symmetric about the middle."""
    gaps = [up_to(units[low].top - units[high].bottom + channel, pitch) for low, high in zip(kinds, kinds[1:])]
    gaps = [max(gap, mirror) for gap, mirror in zip(gaps, reversed(gaps))]
    ys = [y0]
    for gap in gaps:
        ys.append(snap(ys[-1] + gap))
    return ys


def grid_shape(fine, coarse, units, edge, track_pitch, bus):
    """Columns, fine rows and coarse rows with the squarest outline."""
    pitch_x = units["fine"].pitch
    best = None
    for columns in range(2, fine + coarse + 2):
        fine_rows = math.ceil(fine / columns)
        coarse_rows = 2 * math.ceil(coarse / (2 * columns))
        kinds = row_kinds(fine_rows, coarse_rows)
        channel = channel_height(columns, track_pitch)
        ys = row_positions(kinds, units, channel, track_pitch, 0.0)
        height = ys[-1] - ys[0] - units[kinds[0]].bottom + units[kinds[-1]].top + max(channel, bus) + bus
        width = columns * pitch_x + 2 * edge
        key = (round(max(width, height), 3), (fine_rows + coarse_rows) * columns)
        if best is None or key < best[0]:
            best = (key, columns, fine_rows, coarse_rows)
    return best[1:]


def channel_height(columns, track_pitch):
    return (math.ceil(columns / 2) + 3) * track_pitch


# parray

def parray(layout, tech, sizes, units=None):
    units = units or {"fine": punit(layout, tech, sizes), "coarse": punit_coarse(layout, tech, sizes)}
    cell = layout.create_cell("parray")
    shapes = lambda name: cell.shapes(layout.layer(*tech.layer(name)))
    met1, met2, met3, met4 = (tech.metal(name) for name in ("met1", "met2", "met3", "met4"))
    fine, beta, coarse = sizes["fine_bits"], sizes["beta"], sizes["coarse_bits"]
    px = units["fine"].pitch
    if units["coarse"].pitch != px:
        raise ValueError("punit and punit_coarse differ in pitch, so their row straps would not abut")

    # grid: a band of fine rows between coarse rows
    wide = max(met3.wide_spacing or met3.spacing, met4.wide_spacing or met4.spacing)
    bus_height = up_to(met3.wide_width + met3.pitch, met1.pitch)
    edge = 6 * met2.pitch
    columns, fine_rows, coarse_rows = grid_shape(fine + beta, coarse, units, edge, met1.pitch, bus_height + wide)
    kinds = row_kinds(fine_rows, coarse_rows)
    channel = channel_height(columns, met1.pitch)
    x0 = snap(met2.offset + math.ceil((edge + px / 2) / met2.pitch) * met2.pitch)
    y0 = snap(met1.offset + math.ceil(-units[kinds[0]].bottom / met1.pitch + 2) * met1.pitch)
    xs = [snap(x0 + j * px) for j in range(columns)]
    ys = row_positions(kinds, units, channel, met1.pitch, y0)
    centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)

    # common-centroid assignment, aux and fine in the band, coarse around it
    band = {(i, j): (xs[j], ys[i]) for i, kind in enumerate(kinds) if kind == "fine" for j in range(columns)}
    ring = {(i, j): (xs[j], ys[i]) for i, kind in enumerate(kinds) if kind == "coarse" for j in range(columns)}
    slots = assign(mirrored_pairs(band, centre), [("GA", beta), ("GF", fine)])
    slots |= assign(mirrored_pairs(ring, centre), [("GC", coarse)])
    taken = {slot: net for net, slot in slots.items()}
    for (i, j) in taken:
        cell.insert(db.DCellInstArray(units[kinds[i]].cell.cell_index(), db.DTrans(xs[j], ys[i])))

    # empty slots keep the row straps whole
    for i, kind in enumerate(kinds):
        for j in range(columns):
            if (i, j) not in taken:
                for strap in units[kind].straps.values():
                    shapes("met3").insert(strap.moved(xs[j], ys[i]))

    # one well under the whole array
    well = box(xs[0] + units[kinds[0]].well.left, ys[0] + units[kinds[0]].well.bottom,
               xs[-1] + units[kinds[-1]].well.right, ys[-1] + units[kinds[-1]].well.top)
    shapes("nwell").insert(well)
    close_implants(layout, cell, tech)

    # gate channels, one router per row
    pin_length = snap(met1.area / met1.width)
    left_x, right_x = snap(xs[0] - px / 2 - edge), snap(xs[-1] + px / 2 + edge)
    pins = {}
    half = math.ceil(columns / 2)
    for i, kind in enumerate(kinds):
        unit = units[kind]
        low = ys[i] + unit.gate.bottom - met1.spacing
        ceiling = ys[i + 1] + units[kinds[i + 1]].bottom if i + 1 < len(kinds) else ys[i] + unit.top + channel
        high = ceiling - met1.spacing
        tracks = [met1.offset + k * met1.pitch for k in range(int(low / met1.pitch) - 1, int(high / met1.pitch) + 2)]
        tracks = [t for t in tracks
                  if t - met1.width / 2 - met1.spacing >= ys[i] + unit.top and t + met1.width / 2 + met1.spacing <= high]
        if len(tracks) < half:
            raise RouteError([], f"row {i} has {len(tracks)} channel tracks for {half} gates")
        router = Router(tech, (left_x, low, right_x, high), layers=("met1", "met2"))
        for j in range(columns):
            if (i, j) not in taken:
                continue
            net = taken[(i, j)]
            router.add_pin(net, "met1", unit.gate.moved(xs[j], ys[i]))
            for layer, shape in unit.obstacles:
                router.add_obstacle(layer, shape.moved(xs[j], ys[i]))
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
    bottom, top = ys[0] + units[kinds[0]].bottom, ys[-1] + units[kinds[-1]].top
    bus = {"VOUT": box(left_x, bottom - wide - bus_height, right_x, bottom - wide),
           "VIN": box(left_x, top + wide, right_x, top + wide + bus_height)}
    for shape in bus.values():
        shapes("met3").insert(shape)
    stripe_width = snap(px - met4.spacing, up=False)
    stripes = {"VIN": [], "VOUT": []}
    bus_cuts = None
    strap_cuts = [None] * len(kinds)
    for j, x in enumerate(xs):
        net = "VIN" if j % 2 == 0 else "VOUT"
        low = bus["VOUT"].bottom if net == "VOUT" else bottom
        high = bus["VIN"].top if net == "VIN" else top
        stripe = box(x - stripe_width / 2, low, x + stripe_width / 2, high)
        shapes("met4").insert(stripe)
        stripes[net].append(stripe)
        for i, kind in enumerate(kinds):
            strap = units[kind].straps[net].moved(0, ys[i])
            count = via_array(layout, cell, tech, "via3", box(stripe.left, strap.bottom, stripe.right, strap.top))
            strap_cuts[i] = count if strap_cuts[i] is None else min(strap_cuts[i], count)
        count = via_array(layout, cell, tech, "via3", box(stripe.left, bus[net].bottom, stripe.right, bus[net].top))
        bus_cuts = count if bus_cuts is None else min(bus_cuts, count)

    label(layout, cell, tech, "met3", "VIN", bus["VIN"])
    label(layout, cell, tech, "met3", "VOUT", bus["VOUT"])
    weights = {net: (sizes["coarse_ratio"] if net.startswith("GC") else 1) for net in slots}
    return Array(cell, kinds, columns, px, ys, centre, {net: (xs[j], ys[i]) for net, (i, j) in slots.items()},
                 weights, units, pins, stripes, bus, bus_cuts, strap_cuts)


def close_implants(layout, cell, tech):
    # Implants and markers of neighbouring tiles leave gaps narrower than their spacing rule, so they are bridged.
    spaces = {"nsdm": tech.rule("nsdm.1"), "psdm": tech.rule("psdm.1"), "lvtn": tech.rule("lvtn.2")}
    for name, space in spaces.items():
        index = layout.layer(*tech.layer(name))
        half = tech.to_dbu(space / 2)
        drawn = db.Region(cell.begin_shapes_rec(index)).merged()
        closed = drawn.sized(half).sized(-half)
        cell.shapes(index).insert(closed - drawn)


def strap_drop(tech, array, current=FULL_LOAD):
    """IR drop in volts from the port to the farthest unit of one rail, every unit on, at the full-load current.

    The bus is fed at its centre label and spreads its current evenly over the stripes, so each half drops
    I R / 2. A stripe is fed from its bus and drops the current of the rows beyond each point along its run.
    Row straps, their via3 crossings and the unit vias are taken at the worst row and unit.
    """
    rs3, rs4 = tech.sheet_resistance("met3"), tech.sheet_resistance("met4")
    unit_current = current / sum(array.weights.values())
    row_current = [0.0] * len(array.rows)
    for net, (x, y) in array.slots.items():
        row_current[array.ys.index(y)] += array.weights[net] * unit_current
    stripes = min(len(array.stripes["VIN"]), len(array.stripes["VOUT"]))
    stripe = array.stripes["VIN"][0]
    bus = array.buses["VIN"]

    # VIN stripes are fed from the top and VOUT stripes from the bottom
    runs = []
    for net, feed, order in (("VIN", bus.center().y, reversed), ("VOUT", array.buses["VOUT"].center().y, list)):
        rows = list(order(range(len(array.rows))))
        drop, here, left = 0.0, feed, sum(row_current) / stripes
        for i in rows:
            y = array.units[array.rows[i]].straps[net].center().y + array.ys[i]
            drop += left * rs4 * abs(y - here) / stripe.width()
            left -= row_current[i] / stripes
            here = y
        runs.append(drop)

    # heaviest unit of each kind
    heaviest = {}
    for net, weight in array.weights.items():
        kind = array.rows[array.ys.index(array.slots[net][1])]
        heaviest[kind] = max(heaviest.get(kind, 0), weight)
    strap, vias = 0.0, 0.0
    for kind, weight in heaviest.items():
        unit = array.units[kind]
        own = weight * unit_current
        thinnest = min(shape.height() for shape in unit.straps.values())
        strap = max(strap, own * rs3 * array.pitch_x / thinnest)
        for counts in unit.cuts.values():
            resistance = tech.cut_resistance("via") / counts["via"] + tech.cut_resistance("via2") / counts["via2"]
            vias = max(vias, own * resistance)
    crossing = max(row_current[i] / stripes * tech.cut_resistance("via3") / array.strap_cuts[i]
                   for i in range(len(array.rows)))

    parts = {
        "bus": current / 2 * rs3 * (bus.width() / 2) / bus.height() / 2,
        "bus via3": current / stripes * tech.cut_resistance("via3") / array.bus_cuts,
        "stripe": max(runs),
        "strap via3": crossing,
        "strap": strap,
        "unit vias": vias,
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
        elif name == "punit_coarse":
            built[name] = (layout, punit_coarse(layout, tech, sizes))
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
    if "parray" in built:
        array = built["parray"][1]
        outline = array.cell.dbbox()
        spacing = ", ".join(f"{high - low:.2f}" for low, high in zip(array.ys, array.ys[1:]))
        print(f"power: parray {len(array.rows)} rows of {array.columns} columns, "
              f"{' '.join(array.rows)} from the bottom, rows {spacing} um apart, "
              f"{len(array.slots)} units, outline {outline.width():.2f} x {outline.height():.2f} um")
    if args.drop and "parray" in built:
        bus, stripe = array.buses["VIN"], array.stripes["VIN"][0]
        print(f"power: bus {bus.width():.2f} x {bus.height():.2f} um, {len(array.stripes['VIN'])} VIN and "
              f"{len(array.stripes['VOUT'])} VOUT stripes {stripe.width():.2f} x {stripe.height():.2f} um, "
              f"{array.bus_cuts} via3 cuts at a bus crossing, {' '.join(map(str, array.strap_cuts))} at a strap crossing")
        for kind, unit in array.units.items():
            cut_counts = ", ".join(f"{net} {counts['via']} via1 and {counts['via2']} via2" for net, counts in unit.cuts.items())
            print(f"power: {unit.cell.name} tile {unit.pitch:.2f} x {unit.top - unit.bottom:.2f} um, "
                  f"VIN strap {unit.straps['VIN'].height():.3f} um, VOUT strap {unit.straps['VOUT'].height():.3f} um, "
                  f"{cut_counts}")
        for part, value in strap_drop(Tech.load(), array).items():
            print(f"power: {part} drop {value * 1e6:.1f} uV per rail")
    return 0


if __name__ == "__main__":
    sys.exit(main())
