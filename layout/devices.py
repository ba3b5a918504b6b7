import math
from dataclasses import dataclass, field

import klayout.db as db

from layout.tech import Tech

GRID = 0.005


def snap(value, up=True):
    steps = value / GRID
    return round((math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)) * GRID, 3)


class Rules:
    def __init__(self, tech):
        rule = tech.rule
        self.tech = tech
        self.poly_width = rule("poly.1a")
        self.poly_space = rule("poly.2")
        self.poly_diff = rule("poly.4")
        self.diff_ext = rule("poly.7")
        self.endcap = rule("poly.8")
        self.diff_width = rule("diff/tap.1")
        self.diff_space = rule("diff/tap.3")
        self.nwell_pdiff = rule("diff/tap.8")
        self.nwell_ndiff = rule("diff/tap.9")
        self.nwell_ntap = rule("diff/tap.10")
        self.nwell_ptap = rule("diff/tap.11")
        self.licon = rule("licon.1")
        self.licon_space = rule("licon.2")
        self.diff_licon = rule("licon.5a")
        self.diff_licon_end = rule("licon.5c")
        self.tap_licon_end = rule("licon.7")
        self.poly_licon = rule("licon.8")
        self.poly_licon_end = rule("licon.8a")
        self.licon_gate = rule("licon.11")
        self.pc_diff = rule("licon.14")
        self.pc_pdiff = rule("licon.9 + psdm.5a")
        self.npc_width = rule("npc.1")
        self.npc_licon = rule("licon.15")
        self.li_width = rule("li.1")
        self.li_space = rule("li.3")
        self.li_licon_end = rule("li.5")
        self.li_area = rule("li.6")
        self.mcon = tech.via("mcon").cut
        self.mcon_space = rule("mcon.2")
        self.m1_width = tech.metal("met1").width
        self.m1_space = rule("met1.2")
        self.m1_mcon = rule("met1.4")
        self.m1_mcon_end = rule("met1.5")
        self.m1_area = rule("met1.6")
        self.nwell_width = rule("nwell.1")
        self.nwell_space = rule("nwell.2a")
        self.implant = max(rule("nsd.5a"), rule("psd.5a"))
        self.implant_width = max(rule("nsdm.2"), rule("psdm.2"))
        self.lvtn_width = rule("lvtn.1a")
        self.lvtn_gate = rule("lvtn.4b")
        self.tap_area = rule("nsd.10b")


def layers(layout, tech):
    names = ("diff", "tap", "nwell", "poly", "licon", "li1", "mcon", "met1", "nsdm", "psdm", "lvtn", "npc")
    return {name: layout.layer(*tech.layer(name)) for name in names}


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cuts(start, stop, size, space, margin):
    span = stop - start - 2 * margin
    if span < size - 1e-9:
        return []
    count = int(math.floor((span - size) / (size + space) + 1e-9)) + 1
    used = count * size + (count - 1) * space
    first = start + margin + (span - used) / 2
    return [snap(first + i * (size + space), up=False) for i in range(count)]


@dataclass
class Mos:
    name: str
    model: str
    w: float
    l: float
    pins: dict = field(default_factory=dict)
    shapes: dict = field(default_factory=dict)
    gate: db.DBox = None

    @property
    def bbox(self):
        total = db.DBox()
        for shape in self.shapes.values():
            total += shape
        return total


def model_kind(model):
    base = model.split("__")[-1]
    return ("p" if base.startswith("pfet") else "n"), base.endswith("_lvt")


def mos_size(rules, w, l, kind="n", gates=1):
    return stack_width(rules, w, l, gates), gate_head(rules, w, kind)


def _contact_column(cell, lay, rules, x, y1, y2):
    ys = cuts(y1, y2, rules.licon, rules.licon_space, rules.diff_licon)
    for y in ys:
        cell.shapes(lay["licon"]).insert(box(x - rules.licon / 2, y, x + rules.licon / 2, y + rules.licon))
    li_low, li_high = ys[0] - rules.li_licon_end, ys[-1] + rules.licon + rules.li_licon_end
    extra = max(0.0, rules.li_area / rules.li_width - (li_high - li_low)) / 2
    li_low, li_high = snap(li_low - extra, up=False), snap(li_high + extra)
    li = box(x - rules.li_width / 2, li_low, x + rules.li_width / 2, li_high)
    cell.shapes(lay["li1"]).insert(li)
    ms = cuts(li_low, li_high, rules.mcon, rules.mcon_space, 0)
    for y in ms:
        cell.shapes(lay["mcon"]).insert(box(x - rules.mcon / 2, y, x + rules.mcon / 2, y + rules.mcon))
    half = rules.mcon / 2 + rules.m1_mcon
    m_low, m_high = ms[0] - rules.m1_mcon_end, ms[-1] + rules.mcon + rules.m1_mcon_end
    extra = max(0.0, rules.m1_area / (2 * half) - (m_high - m_low)) / 2
    metal = box(x - half, snap(m_low - extra, up=False), x + half, snap(m_high + extra))
    cell.shapes(lay["met1"]).insert(metal)
    return li, metal


def gate_head(rules, w, kind="n"):
    li_top = w / 2 - rules.diff_licon + rules.li_licon_end
    m1_top = max(li_top + rules.m1_mcon_end, rules.m1_area / (rules.mcon + 2 * rules.m1_mcon) / 2)
    m1_below = rules.mcon / 2 + rules.m1_mcon - rules.licon / 2
    contact = max(rules.pc_pdiff if kind == "p" else rules.pc_diff,
                  li_top + rules.li_space - w / 2,
                  m1_top + rules.m1_space + m1_below - w / 2)
    return snap(w / 2 + contact)


def gate_pitch(rules, l):
    pad = 2 * max(l / 2, rules.licon / 2 + rules.poly_licon_end) + rules.poly_space
    li = rules.licon + 2 * rules.li_licon_end + rules.li_space
    m1 = 2 * max(rules.mcon / 2 + rules.m1_mcon_end, snap(rules.m1_area / (2 * (rules.mcon / 2 + rules.m1_mcon)) / 2))
    return snap(max(pad, li, m1 + rules.m1_space, l + rules.poly_space))


def stack_width(rules, w, l, gates=1):
    sd = rules.licon_gate + rules.licon + rules.diff_licon_end
    return 2 * snap(l / 2 + sd) + (gates - 1) * gate_pitch(rules, l)


def _gate(cell, lay, rules, x, y, w, l, kind):
    licon_low = y + gate_head(rules, w, kind)
    pad_half = max(l / 2, rules.licon / 2 + rules.poly_licon_end)
    gate = box(x - l / 2, y - w / 2 - rules.endcap, x + l / 2, licon_low)
    cell.shapes(lay["poly"]).insert(gate)
    pad = box(x - pad_half, licon_low - rules.poly_licon, x + pad_half, licon_low + rules.licon + rules.poly_licon)
    cell.shapes(lay["poly"]).insert(pad)
    contact = box(x - rules.licon / 2, licon_low, x + rules.licon / 2, licon_low + rules.licon)
    cell.shapes(lay["licon"]).insert(contact)
    npc = pad.enlarged(max(0, (rules.npc_width - pad.width()) / 2), max(0, (rules.npc_width - pad.height()) / 2))
    npc += contact.enlarged(rules.npc_licon, rules.npc_licon)
    cell.shapes(lay["npc"]).insert(npc)
    li_half = rules.licon / 2 + rules.li_licon_end
    gate_li = box(x - li_half, licon_low, x + li_half, licon_low + rules.licon)
    if gate_li.area() < rules.li_area:
        grow = snap((rules.li_area / gate_li.width() - gate_li.height()) / 2)
        gate_li = gate_li.enlarged(0, grow)
    cell.shapes(lay["li1"]).insert(gate_li)
    cell.shapes(lay["mcon"]).insert(contact)
    m1_high = rules.mcon / 2 + rules.m1_mcon
    m1_wide = max(rules.mcon / 2 + rules.m1_mcon_end, snap(rules.m1_area / (2 * m1_high) / 2))
    gate_m1 = box(x - m1_wide, contact.center().y - m1_high, x + m1_wide, contact.center().y + m1_high)
    cell.shapes(lay["met1"]).insert(gate_m1)
    return gate_li, gate_m1, gate + pad


def draw_mos(layout, cell, tech, name, model, w, l, x, y, tie=None, gates=1):
    """Draws a device centred on (x, y) with vertical gates and the gate contacts on top.

    gates > 1 draws that many devices in series on one diffusion, with no contact between them.
    tie="sd" joins source and drain on li1; tie="all" also joins the gate (a shorted dummy).
    """
    rules = Rules(tech)
    lay = layers(layout, tech)
    kind, lvt = model_kind(model)
    shapes = cell.shapes
    pitch = gate_pitch(rules, l)
    half = stack_width(rules, w, l, gates) / 2
    diff = box(x - half, y - w / 2, x + half, y + w / 2)
    shapes(lay["diff"]).insert(diff)

    # gates and their contacts
    centres = [snap(x - (gates - 1) * pitch / 2 + i * pitch) for i in range(gates)]
    drawn = [_gate(cell, lay, rules, xg, y, w, l, kind) for xg in centres]
    gate_li = drawn[0][0]

    # source and drain columns
    column = l / 2 + rules.licon_gate + rules.licon / 2
    source_li, source_m1 = _contact_column(cell, lay, rules, centres[0] - column, y - w / 2, y + w / 2)
    drain_li, drain_m1 = _contact_column(cell, lay, rules, centres[-1] + column, y - w / 2, y + w / 2)
    if tie in ("sd", "all"):
        low = min(source_li.bottom, drain_li.bottom)
        shapes(lay["li1"]).insert(box(source_li.left, low, drain_li.right, low + rules.li_width))
    if tie == "all":
        shapes(lay["li1"]).insert(box(source_li.left, source_li.bottom, source_li.right, gate_li.top))
        shapes(lay["li1"]).insert(box(source_li.left, gate_li.bottom, x, gate_li.top))

    # implants and well
    implant = diff.enlarged(rules.implant, rules.implant)
    implant = implant.enlarged(max(0, (rules.implant_width - implant.width()) / 2), 0)
    shapes(lay["psdm" if kind == "p" else "nsdm"]).insert(implant)
    shapes_out = {"diff": diff, "implant": implant, "li1": source_li + drain_li + gate_li,
                  "met1": source_m1 + drain_m1 + drawn[-1][1] + drawn[0][1]}
    if lvt:
        marker = implant + diff.enlarged(rules.lvtn_gate, rules.lvtn_gate)
        marker = marker.enlarged(max(0, (rules.lvtn_width - marker.width()) / 2), 0)
        shapes(lay["lvtn"]).insert(marker)
        shapes_out["lvtn"] = marker
    if kind == "p":
        well = diff.enlarged(rules.nwell_pdiff, rules.nwell_pdiff)
        shapes(lay["nwell"]).insert(well)
        shapes_out["nwell"] = well
    pins = {"s": source_m1, "d": drain_m1, "g": drawn[0][1]}
    pins |= {f"g{i}": gate[1] for i, gate in enumerate(drawn)}
    gate_box = box(centres[0] - l / 2, y - w / 2, centres[-1] + l / 2, y + w / 2)
    return Mos(name, model, w, l, pins, shapes_out, gate=gate_box)


def draw_tap(layout, cell, tech, kind, x1, y, x2):
    """A horizontal tap strip centred on y from x1 to x2: kind "p" (substrate) or "n" (n-well)."""
    rules = Rules(tech)
    lay = layers(layout, tech)
    shapes = cell.shapes
    height = rules.licon + 2 * rules.diff_licon
    tap = box(x1, y - height / 2, x2, y + height / 2)
    shapes(lay["tap"]).insert(tap)
    xs = cuts(x1, x2, rules.licon, rules.licon_space, rules.tap_licon_end)
    for x in xs:
        shapes(lay["licon"]).insert(box(x, y - rules.licon / 2, x + rules.licon, y + rules.licon / 2))
    li = box(xs[0] - rules.li_licon_end, y - rules.li_width / 2, xs[-1] + rules.licon + rules.li_licon_end, y + rules.li_width / 2)
    shapes(lay["li1"]).insert(li)
    ms = cuts(li.left, li.right, rules.mcon, rules.mcon_space, rules.m1_mcon_end)
    for x in ms:
        shapes(lay["mcon"]).insert(box(x, y - rules.mcon / 2, x + rules.mcon, y + rules.mcon / 2))
    half = rules.mcon / 2 + rules.m1_mcon
    metal = box(ms[0] - rules.m1_mcon_end, y - half, ms[-1] + rules.mcon + rules.m1_mcon_end, y + half)
    shapes(lay["met1"]).insert(metal)
    implant = tap.enlarged(rules.implant, rules.implant)
    implant = implant.enlarged(0, max(0, (rules.implant_width - implant.height()) / 2))
    shapes(lay["nsdm" if kind == "n" else "psdm"]).insert(implant)
    out = {"tap": tap, "implant": implant, "met1": metal, "li1": li}
    if kind == "n":
        well = tap.enlarged(rules.nwell_ntap, rules.nwell_ntap)
        well = well.enlarged(0, max(0, (rules.nwell_width - well.height()) / 2))
        shapes(lay["nwell"]).insert(well)
        out["nwell"] = well
    return out


def draw_mim(layout, cell, tech, x, y, w, l, cut_space=None):
    """A cap_mim_m3_1 top plate of w by l centred on (x, y), with its via3 array and met4 cover.

    The met3 bottom plate is left to the caller, so that neighbouring units can share one plate.
    cut_space spreads the top-plate cuts wider than the via3 spacing rule.
    """
    via = tech.via("via3")
    plate = box(x - w / 2, y - l / 2, x + w / 2, y + l / 2)
    cell.shapes(layout.layer(*tech.layer("capm"))).insert(plate)
    margin = tech.rule("capm.4")
    space = max(via.spacing, cut_space or 0.0)
    xs = cuts(plate.left, plate.right, via.cut, space, margin)
    ys = cuts(plate.bottom, plate.top, via.cut, space, margin)
    index = layout.layer(*tech.layer("via3"))
    for cx in xs:
        for cy in ys:
            cell.shapes(index).insert(box(cx, cy, cx + via.cut, cy + via.cut))
    enclosure = max(via.top_enclosure)
    cover = box(xs[0] - enclosure, ys[0] - enclosure, xs[-1] + via.cut + enclosure, ys[-1] + via.cut + enclosure)
    cell.shapes(layout.layer(*tech.layer("met4"))).insert(cover)
    return {"capm": plate, "met4": cover}
