from collections import Counter

import pytest

import klayout.db as db

from layout import cmp_schematic
from layout.cmp import QUAD, build, is_trim_cap, layout_devices, schematic_devices, schematic_ports
from layout.tech import Tech


@pytest.fixture(scope="module")
def tech():
    return Tech.load()


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return cmp_schematic.write(cmp_schematic.trim.DESIGN, tmp_path_factory.mktemp("cells") / "cmp.spice")


@pytest.fixture(scope="module")
def built(tech, schematic, tmp_path_factory):
    layout, placer = build(tech, schematic)
    path = tmp_path_factory.mktemp("gds") / "cmp.gds"
    layout.write(str(path))
    written = db.Layout()
    written.read(str(path))
    return written, placer


def region(layout, tech, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def test_generator_writes_top_cell(built):
    layout, _ = built
    assert layout.top_cell().name == "cmp"
    assert not layout.top_cell().dbbox().empty()


def test_quad_is_common_centroid(built, tech):
    _, placer = built
    grid = tech.grid

    def centroid(names):
        centres = [placer.drawn[name].gate.center() for name in names]
        return sum(c.x for c in centres) / len(centres), sum(c.y for c in centres) / len(centres)

    a = [name for row in QUAD for name in row if name.startswith("xina")]
    b = [name for row in QUAD for name in row if name.startswith("xinb")]
    assert len(a) == len(b) == 2
    (ax, ay), (bx, by) = centroid(a), centroid(b)
    assert abs(ax - bx) <= grid and abs(ay - by) <= grid


def test_quad_rows_alternate_and_have_dummies(built):
    _, placer = built
    rows = {}
    for name in ("xina1", "xinb1", "xina2", "xinb2"):
        gate = placer.drawn[name].gate.center()
        rows.setdefault(round(gate.y, 3), []).append((gate.x, name[:4]))
    orders = [[side for _, side in sorted(row)] for _, row in sorted(rows.items())]
    assert orders == [["xina", "xinb"], ["xinb", "xina"]] or orders == [["xinb", "xina"], ["xina", "xinb"]]
    assert len(placer.dummies) == 4


def test_every_port_is_labelled_on_metal(built, tech, schematic):
    layout, _ = built
    cell = layout.top_cell()
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        labels = layout.layer(*tech.label_layer(metal))
        drawn = region(layout, tech, metal)
        for shape in cell.shapes(labels).each():
            if shape.is_text():
                point = db.Point(shape.text.x, shape.text.y)
                assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1))).count(), shape.text.string
                found[shape.text.string] = metal
    assert set(found) == set(schematic_ports(schematic))


def test_devices_match_schematic(built, tech, schematic):
    layout, placer = built
    gates = region(layout, tech, "poly") & region(layout, tech, "diff")
    lvt = region(layout, tech, "lvtn")
    well = region(layout, tech, "nwell")
    drawn = Counter()
    for polygon in gates.each():
        gate = db.Region(polygon)
        box = polygon.bbox()
        if (gate & well).count():
            model = "sky130_fd_pr__pfet_01v8"
        elif (gate & lvt).count():
            model = "sky130_fd_pr__nfet_01v8_lvt"
        else:
            model = "sky130_fd_pr__nfet_01v8"
        drawn[(model, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))] += 1
    for mos in placer.dummies:
        drawn[(mos.model, mos.w, mos.l)] -= 1
    expected = Counter((d.model, d.w, d.l) for d in layout_devices(schematic))
    assert +drawn == expected
    assert len(placer.drawn) == sum(expected.values())


def test_fingers_add_up_to_the_schematic(schematic):
    widest = max(d.w for d in schematic_devices(schematic) if d.name.startswith("xin"))
    drawn = {}
    for device in layout_devices(schematic):
        if is_trim_cap(device):
            name = device.name.split("_")[0]
            drawn.setdefault(name, []).append(device)
            assert device.w <= widest
    caps = [d for d in schematic_devices(schematic) if is_trim_cap(d)]
    assert {d.name for d in caps} == set(drawn)
    for cap in caps:
        fingers = drawn[cap.name]
        assert sum(f.w for f in fingers) == pytest.approx(cap.w)
        assert {(f.d, f.g, f.s, f.l) for f in fingers} == {(cap.d, cap.g, cap.s, cap.l)}


def test_trim_capacitors_sit_beside_the_pair(built):
    _, placer = built
    quad = [placer.drawn[name].bbox for row in QUAD for name in row]
    left, right = min(box.left for box in quad), max(box.right for box in quad)
    for name, mos in placer.drawn.items():
        if name.startswith("xca"):
            assert mos.bbox.right < left
        elif name.startswith("xcb"):
            assert mos.bbox.left > right
    for name in (n for n in placer.drawn if n.startswith("xca")):
        mirror = placer.drawn["xcb" + name[3:]].gate.center()
        centre = placer.drawn[name].gate.center()
        assert centre.x == pytest.approx(-mirror.x, abs=0.01) and centre.y == pytest.approx(mirror.y)


def test_markers_enclose_gates_and_poly_contacts(built, tech):
    # the kit's rules lvtn.4b and licon.15, over the whole cell
    layout, _ = built
    dbu = layout.dbu
    gate = region(layout, tech, "poly") & region(layout, tech, "diff")
    lvt_gate = gate.interacting(region(layout, tech, "lvtn"))
    assert lvt_gate.count() > 0
    lvtn = region(layout, tech, "lvtn")
    assert lvtn.enclosing_check(lvt_gate, int(round(tech.rule("lvtn.4b") / dbu))).count() == 0
    assert (lvt_gate - lvtn).is_empty()
    poly_contacts = region(layout, tech, "licon") & region(layout, tech, "poly")
    npc = region(layout, tech, "npc")
    assert poly_contacts.count() > 0
    assert npc.enclosing_check(poly_contacts, int(round(tech.rule("licon.15") / dbu))).count() == 0
    assert (poly_contacts - npc).is_empty()
