import re
import pytest

db = pytest.importorskip("klayout.db")

from layout import power, schematics, sizes as sizing
from layout.tech import Tech

CASE = sizing.DESIGN


@pytest.fixture(scope="module")
def tech():
    return Tech.load()


@pytest.fixture(scope="module")
def sizes():
    return sizing.load(CASE)


@pytest.fixture(scope="module")
def built(tech, sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    assert power.main(["--sizes", str(CASE), "--out", str(folder / "gds")]) == 0
    assert schematics.main(["--sizes", str(CASE), "--out", str(folder / "cells")]) == 0
    return folder


@pytest.fixture(scope="module")
def drawn(tech, sizes):
    layout = db.Layout()
    layout.dbu = tech.dbu
    return layout, power.parray(layout, tech, sizes)


@pytest.fixture(scope="module")
def array(drawn):
    return drawn[1]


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


def centroid(points):
    return sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)


# sizes file

@pytest.mark.parametrize("key", list(sizing.KEYS))
def test_missing_key_fails_with_its_name(tmp_path, key):
    text = "".join(line for line in CASE.read_text().splitlines(keepends=True) if not line.startswith(key + " "))
    path = tmp_path / "dldo.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizeError, match=rf"missing key {key}\b"):
        sizing.load(path)


def test_missing_key_stops_the_generators(tmp_path, capsys):
    path = tmp_path / "dldo.toml"
    path.write_text("".join(line for line in CASE.read_text().splitlines(keepends=True) if not line.startswith("beta")))
    assert power.main(["--sizes", str(path), "--out", str(tmp_path)]) == 2
    assert schematics.main(["--sizes", str(path), "--out", str(tmp_path)]) == 2
    assert "missing key beta" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.gds")) and not list(tmp_path.glob("*.spice"))


def test_missing_file_and_bad_value(tmp_path):
    with pytest.raises(sizing.SizeError, match="not found"):
        sizing.load(tmp_path / "absent.toml")
    path = tmp_path / "dldo.toml"
    path.write_text(re.sub(r"(?m)^n_units = .*$", 'n_units = "many"', CASE.read_text()))
    with pytest.raises(sizing.SizeError, match="n_units must be an integer"):
        sizing.load(path)


# schematics

def test_schematics_follow_the_sizes(built, sizes):
    ports, body = subckt(built, "punit")
    assert ports == ["G", "VIN", "VOUT"]
    (device,) = body
    assert device[1:5] == ["VOUT", "G", "VIN", "VIN"]
    params = dict(word.split("=") for word in device[6:])
    assert float(params["w"]) == sizes["unit_w_um"] and float(params["l"]) == sizes["unit_l_um"]

    ports, body = subckt(built, "parray")
    gates = [f"G{k}" for k in range(sizes["n_units"])] + [f"GA{k}" for k in range(sizes["beta"])]
    assert ports == gates + ["VIN", "VOUT"]
    assert [words[-1] for words in body] == ["punit"] * len(gates)
    assert sorted(words[1] for words in body) == sorted(gates)
    assert not any("=" in word for words in body for word in words)

    ports, body = subckt(built, "cout")
    assert ports == ["VOUT", "VSS"]
    assert len(body) == sizes["cout_units"]
    for words in body:
        assert words[1:4] == ["VOUT", "VSS", schematics.MIM]
        params = dict(word.split("=") for word in words[4:])
        assert float(params["w"]) == sizes["cout_unit_w_um"] and float(params["l"]) == sizes["cout_unit_l_um"]


def test_changed_sizes_reach_schematic_and_layout(tmp_path, sizes, tech):
    text = CASE.read_text()
    text = re.sub(r"(?m)^beta = .*$", f"beta = {sizes['beta'] + 1}", text)
    text = re.sub(r"(?m)^unit_w_um = .*$", f"unit_w_um = {2 * sizes['unit_w_um']}", text)
    path = tmp_path / "dldo.toml"
    path.write_text(text)
    schematics.write(path, tmp_path / "cells", ["punit", "parray"])
    ports, _ = subckt(tmp_path, "parray")
    assert f"GA{sizes['beta']}" in ports
    changed = sizing.load(path)
    layout = db.Layout()
    layout.dbu = tech.dbu
    unit = power.punit(layout, tech, changed)
    diff = db.Region(unit.cell.shapes(layout.layer(*tech.layer("diff"))))
    assert diff.bbox().height() * layout.dbu == pytest.approx(changed["unit_w_um"])


# layouts

@pytest.mark.parametrize("cell", power.CELLS)
def test_every_port_labelled_on_metal(built, tech, sizes, cell):
    layout = read(built, cell)
    assert layout.top_cell().name == cell
    ports, _ = subckt(built, cell)
    found = {}
    for layer in ("met1", "met2", "met3", "met4"):
        for name, point in labels(layout, tech, layer).items():
            metal = region(layout, tech, layer)
            pin = region(layout, tech, layer, "pin")
            spot = db.Region(db.Box(db.Point.from_dpoint(point * (1 / layout.dbu)), db.Point.from_dpoint(point * (1 / layout.dbu))).enlarged(1, 1))
            if not (spot & metal).is_empty() and not (spot & pin).is_empty():
                found[name] = layer
    assert sorted(found) == sorted(ports)


def test_punit_device_matches_schematic(built, tech, sizes):
    layout = read(built, "punit")
    gate = region(layout, tech, "poly") & region(layout, tech, "diff")
    (channel,) = list(gate.each())
    box = channel.bbox()
    assert box.height() * layout.dbu == pytest.approx(sizes["unit_w_um"])
    assert box.width() * layout.dbu == pytest.approx(sizes["unit_l_um"])
    assert not (region(layout, tech, "tap") & region(layout, tech, "nwell")).is_empty()
    assert not (region(layout, tech, "lvtn") & gate).is_empty()


def test_parray_holds_every_unit_once(built, sizes):
    layout = read(built, "parray")
    top = layout.top_cell()
    units = [inst for inst in top.each_inst() if inst.cell.name == "punit"]
    assert len(units) == sizes["n_units"] + sizes["beta"]
    places = {(inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y) for inst in units}
    assert len(places) == len(units)


def test_cout_units_match_schematic(built, tech, sizes):
    layout = read(built, "cout")
    plates = list(region(layout, tech, "capm").each())
    assert len(plates) == sizes["cout_units"]
    for plate in plates:
        box = plate.bbox()
        assert box.width() * layout.dbu == pytest.approx(sizes["cout_unit_w_um"])
        assert box.height() * layout.dbu == pytest.approx(sizes["cout_unit_l_um"])
    bottom = region(layout, tech, "met3")
    assert bottom.count() == 1 and (region(layout, tech, "capm") - bottom).is_empty()


# common centroid

def test_on_units_stay_at_the_centre(array, sizes):
    cx, cy = array.centre
    on = []
    aux = [array.slots[f"GA{k}"] for k in range(sizes["beta"])]
    for code in range(1, sizes["n_units"] + 1):
        on.append(array.slots[f"G{code - 1}"])
        for units in (on, on + aux):
            x, y = centroid(units)
            assert abs(x - cx) <= array.pitch_x + 1e-9, code
            assert abs(y - cy) <= array.pitch_y + 1e-9, code


def test_aux_units_sit_at_the_centre(array, sizes):
    cx, cy = array.centre

    def distance(point):
        return ((point[0] - cx) / array.pitch_x) ** 2 + ((point[1] - cy) / array.pitch_y) ** 2

    aux = [distance(array.slots[f"GA{k}"]) for k in range(sizes["beta"])]
    main = [distance(array.slots[f"G{k}"]) for k in range(sizes["n_units"])]
    assert max(aux) <= min(main)
    for k in range(sizes["beta"]):
        x, y = array.slots[f"GA{k}"]
        assert abs(x - cx) <= array.pitch_x + 1e-9 and abs(y - cy) <= array.pitch_y + 1e-9


def test_consecutive_units_mirror_about_the_centre(array, sizes):
    cx, cy = array.centre
    mirrored = 0
    for k in range(sizes["n_units"] - 1):
        (xa, ya), (xb, yb) = array.slots[f"G{k}"], array.slots[f"G{k + 1}"]
        if abs(xa + xb - 2 * cx) < 1e-6 and abs(ya + yb - 2 * cy) < 1e-6:
            mirrored += 1
    assert mirrored >= sizes["n_units"] // 2 - 1


def test_gates_end_at_the_array_edge(array, sizes):
    outline = array.cell.dbbox()
    for net, pin in array.pins.items():
        assert abs(pin.left - outline.left) < 1e-6 or abs(pin.right - outline.right) < 1e-6, net
    assert len(array.pins) == sizes["n_units"] + sizes["beta"]


def test_strap_drop_is_small(array, tech, sizes):
    drop = power.strap_drop(tech, array, n_units=sizes["n_units"])
    assert 0 < drop["total"] < 5e-3
