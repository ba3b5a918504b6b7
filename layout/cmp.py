import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from layout.devices import Rules, box, draw_mos, draw_tap, gate_head, mos_size, snap
from layout.router import Router, RouteError
from layout.tech import Tech

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "cells" / "cmp.spice"
QUAD = (("xina1", "xinb1"), ("xinb2", "xina2"))
SYMMETRIC = ("tail", "p", "q", "outa", "outb", "VREF", "VFB", "seta", "setb")


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    group: str = ""


# schematic

def read_subckts(path=SCHEMATIC):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            subckts[current] = {"ports": words[2:], "body": []}
        elif head == ".ends":
            current = None
        elif current:
            subckts[current]["body"].append(words)
    return subckts


def flatten(subckts, name="cmp", prefix="", mapping=None, group=""):
    mapping = mapping or {port: port for port in subckts[name]["ports"]}
    devices = []
    for words in subckts[name]["body"]:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        cell, nodes = nodes[-1], [mapping.get(node, prefix + node) for node in nodes[:-1]]
        if cell in subckts:
            inner = dict(zip(subckts[cell]["ports"], nodes))
            devices += flatten(subckts, cell, prefix + words[0] + "_", inner, group or words[0])
        else:
            devices.append(Device(prefix + words[0], cell, float(params["w"]), float(params["l"]), *nodes, group=group))
    return devices


def schematic_devices(path=SCHEMATIC):
    return flatten(read_subckts(path))


def schematic_ports(path=SCHEMATIC):
    return read_subckts(path)["cmp"]["ports"]


def is_trim_cap(device):
    return device.name.startswith(("xca", "xcb"))


def fingers(devices, widest):
    """Splits every trim capacitor wider than widest into equal parallel fingers, halving while the finger
    stays on the grid of the narrowest bit."""
    narrowest = min((d.w for d in devices if is_trim_cap(d)), default=0)
    split = []
    for device in devices:
        count = 1
        if is_trim_cap(device):
            while device.w / count > widest + 1e-9 and device.w / (2 * count) >= narrowest - 1e-9:
                count *= 2
        if count == 1:
            split.append(device)
            continue
        width = round(device.w / count, 3)
        split += [Device(f"{device.name}_{i}", device.model, width, device.l, device.d, device.g, device.s, device.b,
                         device.group) for i in range(count)]
    return split


def layout_devices(path=SCHEMATIC):
    devices = schematic_devices(path)
    widest = max(d.w for d in devices if d.name.startswith("xin"))
    return fingers(devices, widest)


# placement

class Placer:
    def __init__(self, layout, cell, tech, devices):
        self.layout, self.cell, self.tech = layout, cell, tech
        self.rules = Rules(tech)
        self.devices = {device.name: device for device in devices}
        self.drawn = {}
        self.dummies = []
        self.pins = []

    def width(self, unit):
        names = [unit] if isinstance(unit, str) else unit
        device = self.devices[names[0]]
        return mos_size(self.rules, device.w, device.l, gates=len(names))[0]

    def place(self, unit, x, y, tie=None):
        names = [unit] if isinstance(unit, str) else list(unit)
        chain = [self.devices[name] for name in names]
        first = chain[0]
        mos = draw_mos(self.layout, self.cell, self.tech, "_".join(names), first.model, first.w, first.l, x, y,
                       tie=tie, gates=len(chain))
        for name in names:
            self.drawn[name] = mos
        left, right = series_ends(chain)
        nets = {"s": left, "d": right} | {f"g{i}": device.g for i, device in enumerate(chain)}
        for terminal, shape in mos.pins.items():
            if terminal != "g":
                self.pins.append((nets[terminal], "met1", shape))
        return mos

    def dummy(self, model, w, l, x, y, net="VSS"):
        mos = draw_mos(self.layout, self.cell, self.tech, "dummy", model, w, l, x, y, tie="all")
        self.dummies.append(mos)
        for shape in mos.pins.values():
            self.pins.append((net, "met1", shape))
        return mos

    def tap(self, kind, x1, y, x2, net):
        shapes = draw_tap(self.layout, self.cell, self.tech, kind, x1, y, x2)
        self.pins.append((net, "met1", shapes["met1"]))
        return shapes


def cap_order(name):
    bit, _, finger = name[3:].partition("_")
    return int(bit), int(finger or 0)


def device_top(rules, w, kind="n"):
    return gate_head(rules, w, kind) + rules.licon + rules.poly_licon


def series_ends(chain):
    if len(chain) == 1:
        return chain[0].s, chain[0].d
    ends = []
    for i, device in enumerate(chain):
        inner = set()
        if i:
            inner |= {device.s, device.d} & {chain[i - 1].s, chain[i - 1].d}
        if i < len(chain) - 1:
            inner |= {device.s, device.d} & {chain[i + 1].s, chain[i + 1].d}
        ends += [net for net in (device.s, device.d) if net not in inner]
    return ends[0], ends[-1]


def series_units(inside, devices, ports):
    """Groups devices that share a source or drain net touched by nothing else into one series stack."""
    uses = {}
    for device in devices:
        for net in (device.d, device.g, device.s):
            uses[net] = uses.get(net, 0) + 1
    units = [[device] for device in sorted(inside, key=lambda d: d.name)]
    merged = True
    while merged:
        merged = False
        for a, b in itertools.combinations(units, 2):
            shared = {a[-1].s, a[-1].d} & {b[0].s, b[0].d}
            same = (a[0].model, a[0].w, a[0].l) == (b[0].model, b[0].w, b[0].l)
            if len(shared) == 1 and uses[next(iter(shared))] == 2 and same and next(iter(shared)) not in ports:
                units.remove(b)
                a += b
                merged = True
                break
    return [[device.name for device in unit] for unit in units]


def gate_columns(devices, gates, ports):
    columns = []
    for gate in gates:
        inside = [device for device in devices if device.group == gate]
        pfets = series_units([d for d in inside if "pfet" in d.model], devices, ports)
        nfets = series_units([d for d in inside if "nfet" in d.model], devices, ports)
        columns.append((gate, list(itertools.zip_longest(pfets, nfets))))
    return columns


def logic_sides(devices, columns_of):
    """Splits the logic gates between the a side (left) and the b side (right) by their distance to each half
    of the core, and hands gates that are as near to both to the shorter side."""
    gates = sorted({d.group for d in devices if d.group})
    nets = {gate: {n for d in devices if d.group == gate for n in (d.d, d.g, d.s)} - {"VDD", "VSS"}
            for gate in gates}

    def distances(seeds):
        reached, frontier, found, depth = set(seeds), set(seeds), {}, 0
        while frontier:
            depth += 1
            nxt = set()
            for gate in gates:
                if gate not in found and nets[gate] & frontier:
                    found[gate] = depth
                    nxt |= nets[gate] - reached
            reached |= nxt
            frontier = nxt
        return found

    core = [d for d in devices if not d.group]
    side_a = {"outa", "p"} | {d.d for d in core if d.g == "p" and d.d == d.s}
    side_b = {"outb", "q"} | {d.d for d in core if d.g == "q" and d.d == d.s}
    to_a, to_b = distances(side_a), distances(side_b)
    far = len(gates) + 1
    left, right, shared = [], [], []
    for gate in gates:
        a, b = to_a.get(gate, far), to_b.get(gate, far)
        (left if a < b else right if b < a else shared).append((min(a, b), gate))
    left, right = [g for _, g in sorted(left)], [g for _, g in sorted(right)]
    for _, gate in sorted(shared):
        width_left = sum(columns_of(g) for g in left)
        width_right = sum(columns_of(g) for g in right)
        (left if width_left <= width_right else right).append(gate)
    return left, right


def cmp(tech=None, schematic=SCHEMATIC):
    return build(tech, schematic)[0]


def build(tech=None, schematic=SCHEMATIC):
    tech = tech or Tech.load()
    rules = Rules(tech)
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell("cmp")
    devices = layout_devices(schematic)
    ports = schematic_ports(schematic)
    placer = Placer(layout, cell, tech, devices)
    by_name = placer.devices
    gap = snap(rules.nwell_ndiff + rules.nwell_pdiff + 0.5)
    column = snap(tech.metal("met2").pitch * 2)
    channel = snap(tech.metal("met1").pitch * 5)
    tap_half = (rules.licon + 2 * rules.diff_licon) / 2

    # input quad with dummies, rows sized by its widest device
    pair = max((by_name[name] for row in QUAD for name in row), key=lambda device: device.w)
    pair_width = mos_size(rules, pair.w, pair.l)[0]
    step = snap(pair_width + column)
    quad_y = []
    y = tap_half + channel + pair.w / 2 + rules.endcap
    for row in QUAD:
        quad_y.append(y)
        xs = [-1.5 * step, -0.5 * step, 0.5 * step, 1.5 * step]
        placer.dummy(pair.model, pair.w, pair.l, xs[0], y)
        placer.place(row[0], xs[1], y)
        placer.place(row[1], xs[2], y)
        placer.dummy(pair.model, pair.w, pair.l, xs[3], y)
        y += device_top(rules, pair.w) + channel + pair.w / 2 + rules.endcap
    y -= pair.w / 2 + rules.endcap
    core_half = 1.5 * step + pair_width / 2

    # trim capacitors beside the pair
    caps_a = sorted((n for n in by_name if n.startswith("xca")), key=cap_order)
    caps_b = sorted((n for n in by_name if n.startswith("xcb")), key=cap_order)
    x = core_half + column
    for a, b in zip(caps_a, caps_b):
        width = placer.width(a)
        placer.place(b, x + width / 2, quad_y[0], tie="sd")
        placer.place(a, -x - width / 2, quad_y[0], tie="sd")
        x += width + column
    caps_half = x

    # tail and latch nmos
    nmos_w = max(d.w for d in devices if "nfet" in d.model and (d.name in ("xna", "xnb", "xtail") or d.group))
    small_y = y + nmos_w / 2 + rules.endcap
    placer.place("xtail", 0, small_y)
    offset = snap(placer.width("xtail") / 2 + column + placer.width("xna") / 2)
    placer.place("xna", -offset, small_y)
    placer.place("xnb", offset, small_y)
    y = small_y + device_top(rules, nmos_w) + channel / 2
    mid_tap_y = y + tap_half
    y = mid_tap_y + tap_half + rules.nwell_ptap + rules.nwell_pdiff + channel / 2

    # latch and reset pmos, mirrored
    pmos_w = max(d.w for d in devices if "pfet" in d.model)
    pmos_y = y + pmos_w / 2
    x = column / 2
    for a, b in (("xpa", "xpb"), ("xrp", "xrq"), ("xra", "xrb")):
        width = placer.width(a)
        placer.place(a, -x - width / 2, pmos_y)
        placer.place(b, x + width / 2, pmos_y)
        x += width + column
    pmos_top = pmos_y + pmos_w / 2 + device_top(rules, pmos_w, "p")

    # decode gates and SR latch, two tiers each side
    edge = max(caps_half, x) + column
    left, right = logic_sides(devices, lambda gate: len(gate_columns(devices, [gate], ports)[0][1]))

    def columns(gate):
        return [max(placer.width(unit) for unit in pair if unit) + column
                for pair in gate_columns(devices, [gate], ports)[0][1]]

    def split(gates):
        total = sum(sum(columns(gate)) for gate in gates)
        near, used = [], 0
        for gate in gates:
            if edge + used + sum(columns(gate)) > (edge + total) / 2:
                break
            near.append(gate)
            used += sum(columns(gate))
        return near, gates[len(near):]

    def logic(gates, start, direction, p_y, n_y):
        cursor = start
        for gate, pairs in gate_columns(devices, gates, ports):
            for p, n in pairs:
                width = max(placer.width(unit) for unit in (p, n) if unit)
                center = snap(cursor + direction * width / 2)
                if p:
                    placer.place(p, center, p_y)
                if n:
                    placer.place(n, center, n_y)
                cursor += direction * (width + column)
        return cursor

    top_tap_y = pmos_top + channel / 2 + tap_half
    upper_pmos_y = top_tap_y + tap_half + channel / 2 + rules.endcap + pmos_w / 2
    well_top = upper_pmos_y + device_top(rules, pmos_w, "p")
    upper_tap_y = well_top + rules.nwell_ptap + tap_half
    upper_nmos_y = upper_tap_y + tap_half + channel / 2 + rules.endcap + nmos_w / 2
    (left_near, left_far), (right_near, right_far) = split(left), split(right)
    ends = [logic(right_near, edge, 1, pmos_y, small_y), logic(right_far, column / 2, 1, upper_pmos_y, upper_nmos_y),
            logic(left_near, -edge, -1, pmos_y, small_y), logic(left_far, -column / 2, -1, upper_pmos_y, upper_nmos_y)]

    # taps and well
    x1, x2 = snap(min(ends) - column, up=False), snap(max(ends) + column)
    placer.tap("p", x1, 0, x2, "VSS")
    placer.tap("p", x1, mid_tap_y, x2, "VSS")
    placer.tap("n", x1, top_tap_y, x2, "VDD")
    placer.tap("p", x1, upper_tap_y, x2, "VSS")
    well_bottom = mid_tap_y + tap_half + rules.nwell_ptap
    well = box(x1 - rules.nwell_ntap, well_bottom, x2 + rules.nwell_ntap, well_top)
    cell.shapes(layout.layer(*tech.layer("nwell"))).insert(well)
    close_implants(layout, cell, tech, rules)
    top = upper_nmos_y + device_top(rules, nmos_w)

    # routing
    outline = box(x1 - 2 * column, -channel, x2 + 2 * column, top + channel)
    route(layout, cell, tech, placer.pins, outline)
    label_ports(layout, cell, tech, placer.pins, ports)
    return layout, placer


def close_implants(layout, cell, tech, rules):
    # Implants and wells of neighbouring devices are merged across gaps narrower than their spacing rule.
    spaces = {"nsdm": tech.rule("nsdm.1"), "psdm": tech.rule("psdm.1"), "lvtn": tech.rule("lvtn.2"),
              "npc": tech.rule("npc.2"), "nwell": rules.nwell_space}
    for name, space in spaces.items():
        index = layout.layer(*tech.layer(name))
        half = tech.to_dbu(space / 2)
        region = db.Region(cell.shapes(index)).merged().sized(half).sized(-half)
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)


def route(layout, cell, tech, pins, outline):
    router = Router(tech, (outline.left, outline.bottom, outline.right, outline.top),
                    layers=("met1", "met2", "met3", "met4"))
    own = {}
    for net, layer, shape in pins:
        router.add_pin(net, layer, (shape.left, shape.bottom, shape.right, shape.top))
        own.setdefault(net, []).append((layer, shape))
    for net, shapes in own.items():
        if len(shapes) > 1:
            router.add_net(net)
    result = router.route(order=[net for net in SYMMETRIC if net in own])
    router.draw(layout, cell)
    return result


def label_ports(layout, cell, tech, pins, ports):
    pin_layer = layout.layer(*tech.pin_layer("met1"))
    label_layer = layout.layer(*tech.label_layer("met1"))
    for port in ports:
        shape = next(shape for net, layer, shape in pins if net == port)
        cell.shapes(pin_layer).insert(shape)
        text = db.DText(port, db.DTrans(shape.center().x, shape.center().y))
        cell.shapes(label_layer).insert(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.cmp")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "cmp.gds"))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    args = parser.parse_args(argv)
    if not Path(args.schematic).is_file():
        print(f"cmp: {args.schematic} not found, layout.cmp_schematic writes it", file=sys.stderr)
        return 2
    try:
        layout = cmp(schematic=args.schematic)
    except RouteError as error:
        print(f"cmp: routing failed: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"cmp: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
