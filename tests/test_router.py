import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from layout.router import Router, RouteError, widened
from layout.tech import Tech

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tech():
    return Tech.load()


def build(tech, router, pins, obstacles=()):
    layout = db.Layout()
    layout.dbu = tech.dbu
    top = layout.create_cell("route_test")
    router.draw(layout, top)
    for layer, box in list(pins) + list(obstacles):
        top.shapes(layout.layer(*tech.layer(layer))).insert(db.DBox(*box))
    return layout, top


def probe(tech, layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = ("met1", "via", "met2", "via2", "met3", "via3", "met4")
    layers = {name: l2n.make_layer(layout.layer(*tech.layer(name)), name) for name in names}
    for name in names:
        l2n.connect(layers[name])
    for lower, cut, upper in zip(names[0::2], names[1::2], names[2::2]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()

    def net_at(layer, box):
        centre = db.DBox(*box).center()
        net = l2n.probe_net(layers[layer], centre)
        assert net is not None, f"nothing drawn at {layer} {box}"
        return net.cluster_id

    return net_at


def check_connectivity(tech, layout, top, pins):
    net_at = probe(tech, layout, top)
    clusters = {}
    for net, layer, box in pins:
        clusters.setdefault(net, set()).add(net_at(layer, box))
    for net, found in clusters.items():
        assert len(found) == 1, f"{net} is split"
    ids = [next(iter(found)) for found in clusters.values()]
    assert len(set(ids)) == len(ids), "two nets are shorted"


def test_route_around_an_obstacle(tech):
    router = Router(tech, (0, 0, 12, 8))
    pins = [("a", "met1", (1, 3.9, 1.6, 4.3)), ("a", "met1", (10, 3.9, 10.6, 4.3))]
    wall = ("met1", (5, 1, 6, 7))
    router.add_obstacle(*wall)
    for net, layer, box in pins:
        router.add_pin(net, layer, box)
    result = router.route()
    assert set(result.nets) == {"a"}
    layout, top = build(tech, router, [(l, b) for _, l, b in pins], [wall])
    check_connectivity(tech, layout, top, pins)
    keepout = db.Region(db.DBox(*wall[1]).enlarged(tech.metal("met1").spacing, tech.metal("met1").spacing).to_itype(tech.dbu))
    drawn = router.net_region("a", "met1")
    assert (drawn & keepout).is_empty()


def test_crossing_nets_use_two_layers(tech):
    router = Router(tech, (0, 0, 6, 6))
    pins = [
        ("h", "met1", (0.5, 2.9, 1.0, 3.1)), ("h", "met1", (5.0, 2.9, 5.5, 3.1)),
        ("v", "met1", (2.8, 0.5, 3.2, 0.8)), ("v", "met1", (2.8, 5.1, 3.2, 5.4)),
    ]
    for net, layer, box in pins:
        router.add_pin(net, layer, box)
    result = router.route()
    assert result.via_count >= 2
    layout, top = build(tech, router, [(l, b) for _, l, b in pins])
    check_connectivity(tech, layout, top, pins)


def test_pins_sharing_an_access_node_are_both_connected(tech):
    case = json.loads((CASES / "router_shared_access.json").read_text())
    router = Router(tech, case["bbox"])
    for net, layer, box in case["pins"]:
        router.add_pin(net, layer, box)
    router.route()
    layout, top = build(tech, router, [(l, b) for _, l, b in case["pins"]])
    check_connectivity(tech, layout, top, case["pins"])


def test_route_fails_when_a_pin_is_left_open(tech, monkeypatch):
    case = json.loads((CASES / "router_drc.json").read_text())
    path_shapes = Router._path_shapes

    # every pin stub is dropped, so wires end short of their pins
    def without_stubs(self, net, path, ends):
        wires, vias = path_shapes(self, net, path, ends)
        return wires[len(ends):], vias

    monkeypatch.setattr(Router, "_path_shapes", without_stubs)
    with pytest.raises(RouteError, match="not reached"):
        route_case(tech, case)


def test_impossible_route_names_the_net(tech):
    router = Router(tech, (0, 0, 10, 10))
    router.add_pin("ok", "met1", (1, 8, 1.5, 8.3))
    router.add_pin("ok", "met1", (2.8, 5, 3.3, 5.3))
    router.add_pin("boxed", "met1", (1, 1, 1.5, 1.3))
    router.add_pin("boxed", "met1", (8, 1, 8.5, 1.3))
    for layer in ("met1", "met2", "met3", "met4"):
        router.add_obstacle(layer, (4, 0, 5, 10))
    with pytest.raises(RouteError) as error:
        router.route()
    assert error.value.nets == ["boxed"]
    assert "boxed" in str(error.value)


def test_single_pin_nets_are_skipped_and_unknown_order_fails(tech):
    router = Router(tech, (0, 0, 5, 5))
    router.add_pin("lonely", "met1", (1, 1, 1.5, 1.3))
    assert router.route().nets == {}
    with pytest.raises(RouteError):
        router.route(order=["missing"])


def test_routing_is_deterministic(tech):
    case = json.loads((CASES / "router_drc.json").read_text())
    first = route_case(tech, case)
    second = route_case(tech, case)
    assert {n: r.wires for n, r in first.result.nets.items()} == {n: r.wires for n, r in second.result.nets.items()}


def route_case(tech, case):
    router = Router(tech, case["bbox"])
    for layer, box in case["obstacles"]:
        router.add_obstacle(layer, box)
    for net, options in case["nets"].items():
        router.add_net(net, width=options.get("width"))
    for net, layer, box in case["pins"]:
        router.add_pin(net, layer, box)
    router.route()
    return router


def run_drc(tech, layout, tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is needed for the DRC check"
    gds = tmp_path / "route_test.gds"
    report = tmp_path / "route_test.xml"
    layout.write(str(gds))
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    run = subprocess.run(
        [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
         "-rd", "top_cell=route_test", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"],
        capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    database = rdb.ReportDatabase("")
    database.load(str(report))
    return {cat.name(): cat.num_items() for cat in database.each_category() if cat.num_items()}


def test_routed_cell_is_drc_clean(tech, tmp_path):
    case = json.loads((CASES / "router_drc.json").read_text())
    router = route_case(tech, case)
    assert set(router.result.nets) == {net for net, _, _ in case["pins"]}
    wide = router.net_region("vdd", "met1")
    assert wide.is_empty() or min(p.bbox().height() for p in wide.each()) >= 500

    layout, top = build(tech, router, [(l, b) for _, l, b in case["pins"]], case["obstacles"])
    check_connectivity(tech, layout, top, case["pins"])
    assert run_drc(tech, layout, tmp_path) == {}


def test_same_net_hole_is_filled_by_draw(tech, tmp_path):
    case = json.loads((CASES / "router_hole.json").read_text())
    router = route_case(tech, case)
    layout, top = build(tech, router, [(l, b) for _, l, b in case["pins"]])
    check_connectivity(tech, layout, top, case["pins"])
    metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.layer("met1")))).merged()
    least = tech.metal("met1").hole_area / tech.dbu ** 2
    assert metal.holes().with_area(0, int(round(least)), False).is_empty()
    assert run_drc(tech, layout, tmp_path) == {}


def test_congestion_needs_rip_up(tech, tmp_path):
    case = json.loads((CASES / "router_congested.json").read_text())

    def router(**options):
        r = Router(tech, case["bbox"], layers=case["layers"], **options)
        for net, layer, box in case["pins"]:
            r.add_pin(net, layer, box)
        return r

    with pytest.raises(RouteError):
        router(retries=0, rip_limit=0).route()
    routed = router()
    result = routed.route()
    assert len(result.nets) == len({net for net, _, _ in case["pins"]})
    layout, top = build(tech, routed, [(l, b) for _, l, b in case["pins"]])
    check_connectivity(tech, layout, top, case["pins"])
    assert run_drc(tech, layout, tmp_path) == {}


def test_wide_net_gets_via_arrays(tech, tmp_path):
    router = Router(tech, (0, 0, 12, 12))
    pins = [("vin", "met1", (1, 1, 3, 3)), ("vin", "met4", (8, 8, 11, 11)),
            ("sig", "met1", (1, 9, 1.5, 9.3)), ("sig", "met2", (9, 1, 9.3, 1.5))]
    router.add_net("vin", width=1.0)
    for net, layer, box in pins:
        router.add_pin(net, layer, box)
    result = router.route()
    cuts = [layer for layer, _ in result.nets["vin"].vias]
    assert cuts.count("via") >= 4 and cuts.count("via2") >= 4 and cuts.count("via3") >= 4
    layout, top = build(tech, router, [(l, b) for _, l, b in pins])
    check_connectivity(tech, layout, top, pins)
    assert run_drc(tech, layout, tmp_path) == {}


class _Plan:
    def __init__(self, scale=1.0):
        self.scale = scale

    def wider(self, factor):
        return _Plan(self.scale * factor)

    def __str__(self):
        return f"scale {self.scale:g}"


def test_widened_retries_with_wider_plans_then_gives_up():
    seen, lines = [], []

    def attempt(plan):
        seen.append(plan.scale)
        if len(seen) < 3:
            raise RouteError(["a", "b"])
        return plan.scale

    assert widened(attempt, _Plan(), tries=3, log=lines.append) == pytest.approx(2.25)
    assert seen == [1.0, 1.5, pytest.approx(2.25)]
    assert lines == ["2 nets unrouted with scale 1, spaces widened", "2 nets unrouted with scale 1.5, spaces widened"]

    seen.clear()
    with pytest.raises(RouteError):
        widened(attempt, _Plan(), tries=2)
    assert seen == [1.0, 1.5]
