import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

import klayout.db as db

from dldo_sizer import wiring
from layout import power, schematics, sizes as sizing
from layout.devices import box
from layout.tech import Tech

CASES = Path(__file__).parent / "cases"
DESIGN = sizing.DESIGN
TINY = CASES / "power_tiny.toml"
ODD = CASES / "power_odd.toml"
ALL = [DESIGN, TINY, ODD]
KINDS = {"GA": "beta", "GF": "fine_bits", "GC": "coarse_bits"}


@pytest.fixture(scope="module")
def tech():
    return Tech.load()


@pytest.fixture(scope="module", params=[DESIGN, TINY], ids=["design", "tiny"])
def built(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    path = request.param
    assert power.main(["--sizes", str(path), "--out", str(folder / "gds")]) == 0
    assert schematics.main(["--sizes", str(path), "--out", str(folder / "cells")]) == 0
    return SimpleNamespace(folder=folder, sizes=sizing.load(path))


@pytest.fixture(scope="module", params=ALL, ids=["design", "tiny", "odd"])
def case(request, tech):
    sizes = sizing.load(request.param)
    layout = db.Layout()
    layout.dbu = tech.dbu
    return SimpleNamespace(sizes=sizes, layout=layout, array=power.parray(layout, tech, sizes))


def read(folder, cell):
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{cell}.gds"))
    return layout


def region(layout, tech, name, purpose="drawing"):
    index = layout.find_layer(*tech.gds(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def subckt(folder, cell):
    text = (folder / "cells" / f"{cell}.spice").read_text().replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    head = next(words for words in lines if words[0] == ".subckt")
    body = [words for words in lines if words[0].lower().startswith("x")]
    return head[2:], body


def labels(layout, tech, layer):
    index = layout.find_layer(*tech.label_layer(layer))
    if index is None:
        return {}
    found = {}
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_pos.to_dtype(layout.dbu)
    return found


def names(sizes, prefix):
    return [f"{prefix}{k}" for k in range(sizes[KINDS[prefix]])]


def offset(array, nets):
    cx, cy = array.centre
    points = [array.slots[net] for net in nets]
    return (sum(p[0] for p in points) / len(points) - cx, sum(p[1] for p in points) / len(points) - cy)


def distance(array, net):
    dx, dy = offset(array, [net])
    return math.hypot(dx, dy)


def edited(tmp_path, pattern, replacement, source=DESIGN):
    text, count = re.subn(pattern, replacement, source.read_text(), flags=re.M)
    assert count == 1
    path = tmp_path / "dldo.toml"
    path.write_text(text)
    return path


# sizes file

@pytest.mark.parametrize("key", list(sizing.KEYS))
def test_missing_key_fails_with_its_name(tmp_path, key):
    path = edited(tmp_path, rf"^{key} = .*\n", "")
    with pytest.raises(sizing.SizeError, match=rf"missing key {key}\b"):
        sizing.load(path)


@pytest.mark.parametrize("key", list(sizing.KEYS))
def test_garbled_key_fails_with_its_name(tmp_path, key):
    path = edited(tmp_path, rf"^{key} = .*$", f'{key} = "many"')
    with pytest.raises(sizing.SizeError, match=rf"{key} must be"):
        sizing.load(path)


@pytest.mark.parametrize("key", ["coarse_ratio", "fine_bits", "coarse_bits"])
@pytest.mark.parametrize("value, message", [("0", "positive"), ("2.5", "an integer"), ("-3", "positive")])
def test_counts_must_be_positive_integers(tmp_path, key, value, message):
    path = edited(tmp_path, rf"^{key} = .*$", f"{key} = {value}")
    with pytest.raises(sizing.SizeError, match=rf"{key} must be {message}"):
        sizing.load(path)


def test_channel_length_limit(tmp_path):
    assert sizing.load(edited(tmp_path, r"^unit_l_um = .*$", "unit_l_um = 0.35"))["unit_l_um"] == 0.35
    with pytest.raises(sizing.SizeError, match="unit_l_um must be at least 0.35"):
        sizing.load(edited(tmp_path, r"^unit_l_um = .*$", "unit_l_um = 0.345"))


def test_missing_file_and_bad_toml(tmp_path):
    with pytest.raises(sizing.SizeError, match="not found"):
        sizing.load(tmp_path / "absent.toml")
    path = edited(tmp_path, r"^fine_bits = .*$", "fine_bits = = 3")
    with pytest.raises(sizing.SizeError, match="not TOML"):
        sizing.load(path)


def test_missing_key_stops_the_generators(tmp_path, capsys):
    path = edited(tmp_path, r"^coarse_ratio = .*\n", "")
    assert power.main(["--sizes", str(path), "--out", str(tmp_path)]) == 2
    assert schematics.main(["--sizes", str(path), "--out", str(tmp_path)]) == 2
    assert "missing key coarse_ratio" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


# schematics

def test_unit_schematics(built):
    sizes = built.sizes
    widths = {"punit": sizes["unit_w_um"], "punit_coarse": sizes["coarse_ratio"] * sizes["unit_w_um"]}
    for cell, width in widths.items():
        ports, body = subckt(built.folder, cell)
        assert ports == ["G", "VIN", "VOUT"]
        (device,) = body
        assert device[1:6] == ["VOUT", "G", "VIN", "VIN", schematics.PFET]
        params = dict(word.split("=") for word in device[6:])
        assert float(params["w"]) == pytest.approx(width, abs=1e-9)
        assert float(params["l"]) == sizes["unit_l_um"]


def test_parray_schematic(built):
    sizes = built.sizes
    ports, body = subckt(built.folder, "parray")
    fine, aux, coarse = names(sizes, "GF"), names(sizes, "GA"), names(sizes, "GC")
    assert ports == fine + aux + coarse + ["VIN", "VOUT"]
    cells = {words[1]: words[-1] for words in body}
    assert len(body) == len(cells) == len(fine) + len(aux) + len(coarse)
    assert all(cells[net] == "punit" for net in fine + aux)
    assert all(cells[net] == "punit_coarse" for net in coarse)
    assert all(words[2:4] == ["VIN", "VOUT"] for words in body)
    assert not any("=" in word for words in body for word in words)


def test_cout_schematic(built):
    sizes = built.sizes
    ports, body = subckt(built.folder, "cout")
    assert ports == ["VOUT", "VSS"]
    assert len(body) == sizes["cout_units"]
    for words in body:
        assert words[1:4] == ["VOUT", "VSS", schematics.MIM]
        params = dict(word.split("=") for word in words[4:])
        assert float(params["w"]) == sizes["cout_unit_w_um"] and float(params["l"]) == sizes["cout_unit_l_um"]


def test_changed_sizes_reach_schematic_and_layout(tmp_path, tech):
    sizes = sizing.load(TINY)
    path = edited(tmp_path, r"^coarse_ratio = .*$", f"coarse_ratio = {sizes['coarse_ratio'] + 3}", TINY)
    path.write_text(re.sub(r"(?m)^beta = .*$", f"beta = {sizes['beta'] + 1}", path.read_text()))
    schematics.write(path, tmp_path / "cells", ["punit_coarse", "parray"])
    ports, _ = subckt(tmp_path, "parray")
    assert f"GA{sizes['beta']}" in ports
    changed = sizing.load(path)
    layout = db.Layout()
    layout.dbu = tech.dbu
    unit = power.punit_coarse(layout, tech, changed)
    diff = db.Region(unit.cell.shapes(layout.layer(*tech.layer("diff"))))
    assert diff.bbox().height() * layout.dbu == pytest.approx((sizes["coarse_ratio"] + 3) * sizes["unit_w_um"])


# layouts

@pytest.mark.parametrize("cell", power.CELLS)
def test_every_port_labelled_on_metal(built, tech, cell):
    layout = read(built.folder, cell)
    assert layout.top_cell().name == cell
    ports, _ = subckt(built.folder, cell)
    found = {}
    for layer in ("met1", "met2", "met3", "met4"):
        metal = region(layout, tech, layer)
        pin = region(layout, tech, layer, "pin")
        for name, point in labels(layout, tech, layer).items():
            spot = db.Region(db.Box(db.Point.from_dpoint(point * (1 / layout.dbu)),
                                    db.Point.from_dpoint(point * (1 / layout.dbu))).enlarged(1, 1))
            if not (spot & metal).is_empty() and not (spot & pin).is_empty():
                found[name] = layer
    assert sorted(found) == sorted(ports)


@pytest.mark.parametrize("cell", ["punit", "punit_coarse"])
def test_unit_device_matches_schematic(built, tech, cell):
    sizes = built.sizes
    width = sizes["unit_w_um"] * (sizes["coarse_ratio"] if cell == "punit_coarse" else 1)
    layout = read(built.folder, cell)
    gate = region(layout, tech, "poly") & region(layout, tech, "diff")
    (channel,) = list(gate.each())
    assert channel.bbox().height() * layout.dbu == pytest.approx(width)
    assert channel.bbox().width() * layout.dbu == pytest.approx(sizes["unit_l_um"])
    assert not (region(layout, tech, "tap") & region(layout, tech, "nwell")).is_empty()
    assert not (region(layout, tech, "lvtn") & gate).is_empty()


def test_parray_holds_every_unit_once(built):
    sizes = built.sizes
    layout = read(built.folder, "parray")
    units = list(layout.top_cell().each_inst())
    counts = {}
    for inst in units:
        counts[inst.cell.name] = counts.get(inst.cell.name, 0) + 1
    assert counts == {"punit": sizes["fine_bits"] + sizes["beta"], "punit_coarse": sizes["coarse_bits"]}
    places = {(inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y) for inst in units}
    assert len(places) == len(units)


def test_cout_units_match_schematic(built, tech):
    sizes = built.sizes
    layout = read(built.folder, "cout")
    plates = list(region(layout, tech, "capm").each())
    assert len(plates) == sizes["cout_units"]
    for plate in plates:
        assert plate.bbox().width() * layout.dbu == pytest.approx(sizes["cout_unit_w_um"])
        assert plate.bbox().height() * layout.dbu == pytest.approx(sizes["cout_unit_l_um"])
    bottom = region(layout, tech, "met3")
    assert bottom.count() == 1 and (region(layout, tech, "capm") - bottom).is_empty()


def test_every_gate_pin_labelled_at_the_edge(case):
    array, sizes = case.array, case.sizes
    gates = names(sizes, "GF") + names(sizes, "GA") + names(sizes, "GC")
    assert sorted(array.pins) == sorted(gates)
    outline = array.cell.dbbox()
    for net, pin in array.pins.items():
        assert abs(pin.left - outline.left) < 1e-6 or abs(pin.right - outline.right) < 1e-6, net
    index = case.layout.find_layer(*Tech.load().label_layer("met1"))
    texts = {shape.text_string for shape in array.cell.shapes(index).each() if shape.is_text()}
    assert set(gates) <= texts


def test_rows_of_two_heights(case):
    array = case.array
    coarse = [i for i, kind in enumerate(array.rows) if kind == "coarse"]
    fine = [i for i, kind in enumerate(array.rows) if kind == "fine"]
    assert fine == list(range(fine[0], fine[-1] + 1))
    assert len([i for i in coarse if i < fine[0]]) == len([i for i in coarse if i > fine[-1]]) > 0
    assert array.units["coarse"].top - array.units["coarse"].bottom > array.units["fine"].top - array.units["fine"].bottom
    outline = array.cell.dbbox()
    assert max(outline.width(), outline.height()) < 2 * min(outline.width(), outline.height())


# common centroid

def test_fine_codes_stay_at_the_centre(case):
    array, sizes = case.array, case.sizes
    fine, aux = names(sizes, "GF"), names(sizes, "GA")
    fine_rows = [y for y, kind in zip(array.ys, array.rows) if kind == "fine"]
    row_pitch = max([b - a for a, b in zip(fine_rows, fine_rows[1:])], default=0.0)
    paired = fine[:len(fine) // 2 * 2]
    assert distance(array, "GF0") == pytest.approx(min(distance(array, net) for net in paired))
    for code in range(2, sizes["fine_bits"] + 1):
        for nets in (fine[:code], fine[:code] + aux):
            dx, dy = offset(array, nets)
            assert abs(dx) <= array.pitch_x + 1e-9 and abs(dy) <= row_pitch + 1e-9, code
        if code % 2 == 0:
            assert offset(array, fine[:code]) == pytest.approx((0, 0), abs=1e-6), code


def test_coarse_codes_stay_at_the_centre(case):
    array, sizes = case.array, case.sizes
    coarse = names(sizes, "GC")
    row_pitch = max(b - a for a, b in zip(array.ys, array.ys[1:]))
    paired = coarse[:len(coarse) // 2 * 2]
    assert distance(array, "GC0") == pytest.approx(min(distance(array, net) for net in paired))
    for code in range(2, sizes["coarse_bits"] + 1):
        dx, dy = offset(array, coarse[:code])
        assert abs(dx) <= array.pitch_x + 1e-9 and abs(dy) <= row_pitch + 1e-9, code
        if code % 2 == 0:
            assert (dx, dy) == pytest.approx((0, 0), abs=1e-6), code


def test_aux_and_fine_units_sit_at_the_centre(case):
    array, sizes = case.array, case.sizes
    aux, fine, coarse = names(sizes, "GA"), names(sizes, "GF"), names(sizes, "GC")
    if aux:
        assert max(distance(array, net) for net in aux) <= min(distance(array, net) for net in fine) + 1e-9
    band = max(abs(offset(array, [net])[1]) for net in aux + fine)
    assert band < min(abs(offset(array, [net])[1]) for net in coarse)


def test_each_kind_in_mirrored_pairs_spiralling_out(case):
    array, sizes = case.array, case.sizes
    for prefix in KINDS:
        nets = names(sizes, prefix)
        pairs = [(nets[k], nets[k + 1]) for k in range(0, len(nets) - 1, 2)]
        for first, second in pairs:
            (xa, ya), (xb, yb) = array.slots[first], array.slots[second]
            assert xa + xb == pytest.approx(2 * array.centre[0]) and ya + yb == pytest.approx(2 * array.centre[1]), first
        steps = [distance(array, first) for first, _ in pairs]
        assert all(b > a - 1e-6 for a, b in zip(steps, steps[1:])), prefix


def test_odd_units_share_a_pair():
    layout = db.Layout()
    tech = Tech.load()
    layout.dbu = tech.dbu
    sizes = sizing.load(ODD)
    array = power.parray(layout, tech, sizes)
    (xa, ya), (xb, yb) = array.slots["GA0"], array.slots[f"GF{sizes['fine_bits'] - 1}"]
    assert xa + xb == pytest.approx(2 * array.centre[0]) and ya + yb == pytest.approx(2 * array.centre[1])


def test_assign_takes_pairs_then_a_lone_slot():
    groups = [("c",), ("a", "b"), ("d", "e"), ("f", "g")]
    assert power.assign(groups, [("GA", 2), ("GF", 3)]) == {"GA0": "a", "GA1": "b", "GF0": "d", "GF1": "e", "GF2": "c"}
    assert power.assign(groups, [("GA", 1), ("GF", 3)]) == {"GA0": "c", "GF0": "a", "GF1": "b", "GF2": "d"}
    with pytest.raises(ValueError, match="no room for the GF units"):
        power.assign(groups, [("GA", 2), ("GF", 6)])


# IR drop

def test_strap_drop_is_small(tech):
    layout = db.Layout()
    layout.dbu = tech.dbu
    array = power.parray(layout, tech, sizing.load(DESIGN))
    drop = power.strap_drop(tech, array)
    assert 0 < drop["total"] < 2e-3
    assert drop["total"] == pytest.approx(sum(value for part, value in drop.items() if part != "total"))
    assert power.strap_drop(tech, array, 2 * power.FULL_LOAD)["total"] == pytest.approx(2 * drop["total"])


def test_drop_option_prints_the_parts(tmp_path, capsys):
    assert power.main(["--sizes", str(TINY), "--out", str(tmp_path), "--cells", "parray", "--drop"]) == 0
    out = capsys.readouterr().out
    assert "power: parray 3 rows of 8 columns, coarse fine coarse from the bottom" in out
    assert re.search(r"11 units, outline \d+\.\d\d x \d+\.\d\d um", out)
    assert re.search(r"power: punit_coarse tile 1\.38 x \d+\.\d\d um", out)
    for part in ("bus", "stripe", "strap", "unit vias", "total"):
        assert re.search(rf"power: {part} drop \d+\.\d uV per rail", out), part


def synthetic(heavy_row, thin_kind=None):
    """Two rows of one unit each, one drawing nine times the other's current, one kind with a thinner strap."""
    def unit(kind):
        height = 0.5 if kind == thin_kind else 2.0
        straps = {"VIN": box(-0.5, -height, 0.5, 0), "VOUT": box(-0.5, 0, 0.5, height)}
        return SimpleNamespace(straps=straps, cuts={"VIN": {"via": 1, "via2": 1}, "VOUT": {"via": 1, "via2": 1}})

    weights = {"GC0": 9, "GF0": 1} if heavy_row == 0 else {"GC0": 1, "GF0": 9}
    return SimpleNamespace(
        rows=["coarse", "fine"], ys=[0.0, 10.0], pitch_x=1.0,
        slots={"GC0": (0.0, 0.0), "GF0": (0.0, 10.0)}, weights=weights,
        units={"coarse": unit("coarse"), "fine": unit("fine")},
        stripes={"VIN": [box(-0.5, -2, 0.5, 14)], "VOUT": [box(-0.5, -4, 0.5, 12)]},
        buses={"VIN": box(-10, 13, 10, 14), "VOUT": box(-10, -4, 10, -3)},
        bus_cuts=4, strap_cuts=[2, 2])


def test_stripe_drop_takes_the_worse_rail(tech):
    # the heavy row sits far from the VIN bus in one order and far from the VOUT bus in the other
    rs4 = tech.sheet_resistance("met4")
    expected = power.FULL_LOAD * rs4 * (4.5 + 0.9 * 10.0)
    for heavy_row in (0, 1):
        assert power.strap_drop(tech, synthetic(heavy_row))["stripe"] == pytest.approx(expected), heavy_row


def test_strap_drop_takes_the_worse_unit(tech):
    unit_current = power.FULL_LOAD / 10
    scale = unit_current * tech.sheet_resistance("met3")
    assert power.strap_drop(tech, synthetic(0, "fine"))["strap"] == pytest.approx(9 * scale / 2.0)
    assert power.strap_drop(tech, synthetic(1, "fine"))["strap"] == pytest.approx(9 * scale / 0.5)
    assert power.strap_drop(tech, synthetic(0, "coarse"))["strap"] == pytest.approx(9 * scale / 0.5)
    assert power.strap_drop(tech, synthetic(1, "coarse"))["strap"] == pytest.approx(9 * scale / 2.0)


# extracted wiring

def test_wiring_sums_capacitors_on_the_net(tmp_path):
    path = tmp_path / "x.spice"
    path.write_text("* test\n.subckt x VOUT VIN G\nX0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                    "Cw0 VOUT VIN 1.5e-15\nCw1 G VOUT\n+ 2f\nCw2 G VIN 7f\nC3 VOUT VOUT 1f\n.ends x\n")
    assert wiring.wiring_capacitance(path) == pytest.approx(3.5e-15)
    assert wiring.wiring_capacitance(path, "VIN") == pytest.approx(8.5e-15)
    assert wiring.wiring_capacitance(path, "VOUT", "G") == pytest.approx(2e-15)
    with pytest.raises(wiring.WiringError, match="no capacitor on VOUT to VSS"):
        wiring.wiring_capacitance(path, "VOUT", "VSS")


@pytest.mark.parametrize("text, message", [
    ("Cw0 VOUT VIN many\n", "has no value"),
    ("Cw0 VOUT VIN\n", "is not NAME NODE NODE VALUE"),
    ("Cw0 VOUT VIN -1f\n", "is negative"),
    ("Cw0 VIN G 1f\n", "no net VOUT"),
    ("X0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", "no capacitor on VOUT"),
])
def test_wiring_refuses_bad_netlists(tmp_path, text, message):
    path = tmp_path / "x.spice"
    path.write_text("* test\n" + text)
    with pytest.raises(wiring.WiringError, match=message):
        wiring.wiring_capacitance(path)


def test_wiring_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.spice")]) == 2
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("cell", ["punit", "punit_coarse", "parray"])
def test_markers_enclose_gates_and_poly_contacts(built, tech, cell):
    # the kit's rules lvtn.4b and licon.15, over the whole cell
    layout = read(built.folder, cell)
    dbu = layout.dbu
    gate = region(layout, tech, "poly") & region(layout, tech, "diff")
    lvtn = region(layout, tech, "lvtn")
    assert gate.count() > 0
    assert lvtn.enclosing_check(gate, int(round(tech.rule("lvtn.4b") / dbu))).count() == 0
    assert (gate - lvtn).is_empty()
    poly_contacts = region(layout, tech, "licon") & region(layout, tech, "poly")
    npc = region(layout, tech, "npc")
    assert poly_contacts.count() > 0
    assert npc.enclosing_check(poly_contacts, int(round(tech.rule("licon.15") / dbu))).count() == 0
    assert (poly_contacts - npc).is_empty()
