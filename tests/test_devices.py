"""The device generator's implant markers: lvtn around each low-threshold gate and npc around each poly contact.

The distances are the kit's rules lvtn.4b and licon.15, which Tech reads from the KLayout macro deck.
"""
from pathlib import Path

import pytest

import klayout.db as db

from layout.devices import box, draw_mos
from layout.tech import Tech

CASES = Path(__file__).parent / "cases"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def tech():
    return Tech.load()


def region(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def short_enclosures(outer, inner, distance, dbu):
    """Edges of inner that outer encloses by less than distance, and parts of inner that outer does not cover."""
    close = outer.enclosing_check(inner, int(round(distance / dbu))).count()
    return close + (inner - outer).count()


def drawn(tech, model, w, l, gates=1, tie=None):
    layout = db.Layout()
    layout.dbu = tech.dbu
    cell = layout.create_cell("dut")
    draw_mos(layout, cell, tech, "xm", model, w, l, 0, 0, tie=tie, gates=gates)
    return layout, cell


def test_rules_come_from_the_kit(tech):
    assert tech.rule("lvtn.4b") == pytest.approx(0.18)
    assert tech.rule("licon.15") == pytest.approx(0.1)
    assert tech.rules("lvtn.4b")[0].source.endswith(".lydrc")


def test_helper_sees_an_enclosure_just_short(tech):
    gate = db.Region(box(0, 0, 0.3, 1.0).to_itype(tech.dbu))
    for margin, short in ((0.175, True), (0.18, False)):
        marker = db.Region(box(-margin, -margin, 0.3 + margin, 1.0 + margin).to_itype(tech.dbu))
        assert (short_enclosures(marker, gate, 0.18, tech.dbu) > 0) is short, margin
    shifted = db.Region(box(0.2, -0.2, 0.8, 1.2).to_itype(tech.dbu))
    assert short_enclosures(shifted, gate, 0.18, tech.dbu) > 0


@pytest.mark.parametrize("model, w, l, gates, tie", [
    (PFET_LVT, 1.06, 0.35, 1, None),
    (PFET_LVT, 0.42, 0.35, 1, None),
    (NFET_LVT, 4.0, 0.3, 1, None),
    (NFET_LVT, 4.0, 0.3, 2, None),
    (NFET_LVT, 0.42, 0.15, 1, "all"),
])
def test_lvtn_encloses_each_gate(tech, model, w, l, gates, tie):
    layout, cell = drawn(tech, model, w, l, gates, tie)
    gate = region(layout, cell, tech, "poly") & region(layout, cell, tech, "diff")
    assert gate.count() == gates
    lvtn = region(layout, cell, tech, "lvtn")
    assert short_enclosures(lvtn, gate, tech.rule("lvtn.4b"), tech.dbu) == 0


def test_standard_device_has_no_lvtn(tech):
    layout, cell = drawn(tech, NFET, 0.42, 0.15)
    assert region(layout, cell, tech, "lvtn").is_empty()


@pytest.mark.parametrize("model, w, l, gates", [
    (PFET_LVT, 1.06, 0.35, 1),
    (NFET, 0.42, 0.15, 1),
    (NFET_LVT, 4.0, 0.3, 2),
    (NFET, 1.0, 1.0, 1),
])
def test_npc_encloses_each_poly_contact(tech, model, w, l, gates):
    layout, cell = drawn(tech, model, w, l, gates)
    poly_contacts = region(layout, cell, tech, "licon") & region(layout, cell, tech, "poly")
    assert poly_contacts.count() == gates
    npc = region(layout, cell, tech, "npc")
    assert short_enclosures(npc, poly_contacts, tech.rule("licon.15"), tech.dbu) == 0


def test_macro_deck_without_rules_fails():
    from layout.tech import TechError, default_paths
    paths = default_paths()
    with pytest.raises(TechError, match="no check with a rule ID"):
        Tech(paths["lef"], paths["magic"], paths["lyp"], paths["deck"], CASES / "garbled.tlef")
    with pytest.raises(TechError, match="not found"):
        Tech(paths["lef"], paths["magic"], paths["lyp"], paths["deck"], CASES / "no_such.lydrc")
