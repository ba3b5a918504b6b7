import re
from pathlib import Path

import pytest

from layout.tech import Tech, TechError, _parse_magic, default_paths

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tech():
    return Tech.load()


def test_load_is_cached(tech):
    assert Tech.load() is tech


def test_metal_rules(tech):
    met1 = tech.metal("met1")
    assert (met1.width, met1.spacing, met1.pitch, met1.direction) == (0.14, 0.14, 0.34, "HORIZONTAL")
    assert met1.area == pytest.approx(0.083)
    assert (met1.wide_width, met1.wide_spacing) == (3.0, 0.28)
    met2 = tech.metal("met2")
    assert (met2.width, met2.pitch, met2.direction) == (0.14, 0.46, "VERTICAL")
    met3 = tech.metal("met3")
    assert (met3.width, met3.spacing, met3.area) == (0.3, 0.3, 0.24)
    assert tech.metal("met4").direction == "VERTICAL"
    assert tech.metal("li1").width == 0.17


def test_hole_areas_from_lef_and_deck(tech):
    assert tech.metal("met1").hole_area == pytest.approx(0.14)
    assert tech.metal("met2").hole_area == pytest.approx(0.14)
    assert tech.metal("met3").hole_area == pytest.approx(0.2)
    assert tech.metal("met4").hole_area == pytest.approx(0.2)


def test_via_rules(tech):
    via2 = tech.via("via2")
    assert (via2.cut, via2.spacing) == (0.2, 0.2)
    assert via2.bottom_enclosure == (0.04, 0.085)
    assert via2.top_enclosure == (0.065, 0.065)
    assert (via2.bottom, via2.top) == ("met2", "met3")
    via = tech.via("via")
    assert (via.cut, via.spacing, via.bottom_enclosure) == (0.15, 0.17, (0.055, 0.085))
    mcon = tech.via("mcon")
    assert (mcon.cut, mcon.spacing, mcon.top_enclosure) == (0.17, 0.19, (0.03, 0.06))
    assert tech.via_between("met3", "met4").name == "via3"


def test_feol_rules_from_magic(tech):
    assert tech.magic_unit == pytest.approx(0.001)
    assert tech.rule("poly.1a") == 0.15
    assert tech.rule("poly.2") == 0.21
    assert tech.rule("licon.1") == 0.17
    assert tech.rule("li.1") == 0.17
    assert tech.rule("li.5") == 0.08
    assert tech.rule("diff/tap.1") == 0.15
    assert tech.rule("nwell.1") == 0.84
    assert tech.rule("li.6") == pytest.approx(0.0561)
    assert tech.rules("poly.1a")[0].source.endswith(".tech")


def test_plain_width_rules_from_magic(tech):
    expected = {"licon.1": 0.17, "mcon.1": 0.17, "met1.1": 0.14, "diff/tap.1": 0.15}
    for rule_id, value in expected.items():
        rules = tech.rules(rule_id)
        assert rules[0].kind == "width" and rules[0].source.endswith(".tech"), rule_id
        assert {rule.value for rule in rules} == {value}, rule_id


def test_width_takes_the_number_after_the_layer_list():
    rules, unit = _parse_magic(CASES / "width_rules.tech")
    assert unit == pytest.approx(0.01)
    values = {rule_id: found[0].value for rule_id, found in rules.items()}
    assert values == {"licon.1": 0.17, "diff/tap.1": 0.15, "met1.1": 0.14, "met1.2": 0.14}


def test_rules_missing_from_magic_come_from_the_deck(tech):
    assert tech.rule("npc.1") == 0.27
    assert tech.rule("nsdm.2") == 0.38
    assert tech.rule("psdm.1") == 0.38
    assert tech.rules("npc.1")[0].source.endswith(".drc")


def test_missing_rule_fails(tech):
    with pytest.raises(TechError, match="poly.99"):
        tech.rule("poly.99")
    with pytest.raises(TechError):
        tech.metal("met9")
    with pytest.raises(TechError):
        tech.layer("nolayer")


def test_gds_layers_agree_with_the_map(tech):
    assert tech.layer("met1") == (68, 20)
    assert tech.pin_layer("met1") == (68, 16)
    assert tech.label_layer("met1") == (68, 5)
    assert tech.layer("licon") == tech.layer("licon1")
    mapping = default_paths()["lyp"].with_suffix(".map").read_text()
    for name in ("met1", "met2", "met3", "met4"):
        found = re.search(rf"^{name}\s+LEFPIN,NET\S*\s+(\d+)\s+(\d+)", mapping, re.M)
        assert (int(found.group(1)), int(found.group(2))) == tech.layer(name)
    for name in ("via", "via2", "via3"):
        found = re.search(rf"^{name}\s+VIA\S*\s+(\d+)\s+(\d+)", mapping, re.M)
        assert (int(found.group(1)), int(found.group(2))) == tech.layer(name)


def test_missing_file_fails():
    paths = default_paths()
    with pytest.raises(TechError, match="not found"):
        Tech(CASES / "no_such.tlef", paths["magic"], paths["lyp"])


def test_garbled_files_fail():
    paths = default_paths()
    with pytest.raises(TechError):
        Tech(CASES / "garbled.tlef", paths["magic"], paths["lyp"])
    with pytest.raises(TechError):
        Tech(paths["lef"], CASES / "garbled.tech", paths["lyp"])
    with pytest.raises(TechError):
        Tech(paths["lef"], paths["magic"], CASES / "garbled.tlef")


def test_pdk_root_must_be_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        default_paths()
