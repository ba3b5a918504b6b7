import dataclasses
import functools
import os
import re
import shlex
from dataclasses import dataclass
from pathlib import Path


class TechError(Exception):
    pass


@dataclass(frozen=True)
class Metal:
    name: str
    width: float
    spacing: float
    pitch: float
    offset: float
    direction: str
    area: float
    wide_width: float | None = None
    wide_spacing: float | None = None
    hole_area: float = 0.0

    @property
    def horizontal(self):
        return self.direction == "HORIZONTAL"


@dataclass(frozen=True)
class Via:
    name: str
    bottom: str
    top: str
    cut: float
    spacing: float
    bottom_enclosure: tuple
    top_enclosure: tuple
    array_pitch: float | None = None


@dataclass(frozen=True)
class Rule:
    id: str
    value: float
    kind: str
    source: str
    text: str


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    return Path(root)


def default_paths(pdk="sky130A", library="sky130_fd_sc_hd"):
    base = pdk_root() / pdk
    return {
        "lef": base / "libs.ref" / library / "techlef" / f"{library}__nom.tlef",
        "magic": base / "libs.tech" / "magic" / f"{pdk}.tech",
        "lyp": base / "libs.tech" / "klayout" / "tech" / f"{pdk}.lyp",
        "deck": base / "libs.tech" / "klayout" / "drc" / f"{pdk}_mr.drc",
        "macro_deck": base / "libs.tech" / "klayout" / "drc" / f"{pdk}.lydrc",
    }


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"technology file not found: {path}")
    return path.read_text(errors="replace")


def _number(text, path):
    try:
        return float(text)
    except ValueError:
        raise TechError(f"{path}: expected a number, found {text!r}") from None


# tech lef

def _lef_blocks(text, path):
    blocks = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split("#", 1)[0].split()
        if len(words) >= 2 and words[0] in ("LAYER", "VIA", "VIARULE") and not lines[i].startswith(" "):
            kind, name = words[0], words[1]
            body = []
            i += 1
            while i < len(lines) and lines[i].split("#", 1)[0].split()[:2] != ["END", name]:
                body.append(lines[i])
                i += 1
            if i == len(lines):
                raise TechError(f"{path}: {kind} {name} has no END")
            blocks[(kind, name)] = body
        i += 1
    return blocks


def _lef_statements(body):
    text = " ".join(line.split("#", 1)[0] for line in body)
    return [s.split() for s in text.split(";") if s.split()]


def _parse_lef(path):
    text = _read(path)
    blocks = _lef_blocks(text, path)
    if not any(kind == "LAYER" for kind, _ in blocks):
        raise TechError(f"{path}: no LAYER definitions, not a tech LEF")
    grid = re.search(r"^\s*MANUFACTURINGGRID\s+([0-9.]+)", text, re.M)
    database = re.search(r"DATABASE\s+MICRONS\s+([0-9]+)", text)
    layers = {}
    for (kind, name), body in blocks.items():
        if kind != "LAYER":
            continue
        entry = {"statements": _lef_statements(body), "comments": []}
        for line in body:
            if "#" in line:
                comment = line.split("#", 1)[1].split()
                if comment and comment[0] == "SPACING":
                    entry["comments"].append(comment)
        layers[name] = entry
    vias = {}
    for (kind, name), body in blocks.items():
        if kind == "VIARULE":
            vias[name] = _lef_statements(body)
    return {
        "layers": layers,
        "viarules": vias,
        "grid": _number(grid.group(1), path) if grid else None,
        "dbu": 1.0 / _number(database.group(1), path) if database else None,
    }


def _statement(statements, keyword):
    for words in statements:
        if words[0] == keyword:
            return words[1:]
    return None


def _metal_from_lef(name, entry, path):
    statements = entry["statements"]
    kind = _statement(statements, "TYPE")
    if not kind or kind[0] != "ROUTING":
        raise TechError(f"{path}: layer {name} is not a routing layer")

    def value(keyword):
        words = _statement(statements, keyword)
        if words is None:
            raise TechError(f"{path}: layer {name} has no {keyword}")
        return [_number(w, path) for w in words] if keyword in ("PITCH", "OFFSET") else _number(words[0], path)

    direction = _statement(statements, "DIRECTION")
    if direction is None:
        raise TechError(f"{path}: layer {name} has no DIRECTION")
    direction = direction[0]
    pitch = value("PITCH")
    offset = value("OFFSET")
    index = 0 if direction == "VERTICAL" or len(pitch) == 1 else 1
    pick = lambda values: values[index] if len(values) > index else values[0]

    # spacing
    spacing = None
    wide_width = wide_spacing = None
    words = _statement(statements, "SPACING")
    if words is not None:
        spacing = _number(words[0], path)
    table = _statement(statements, "SPACINGTABLE")
    if table is not None:
        rows = []
        for i, word in enumerate(table):
            if word == "WIDTH" and i + 2 < len(table):
                rows.append((_number(table[i + 1], path), _number(table[i + 2], path)))
        if not rows:
            raise TechError(f"{path}: layer {name} has an empty SPACINGTABLE")
        rows.sort()
        if spacing is None:
            spacing = rows[0][1]
        if len(rows) > 1:
            wide_width, wide_spacing = rows[1]
    if spacing is None:
        for comment in entry["comments"]:
            if len(comment) >= 2 and "RANGE" not in comment:
                spacing = _number(comment[1], path)
                break
    if spacing is None:
        raise TechError(f"{path}: layer {name} has no SPACING")

    area = _statement(statements, "AREA")
    hole = _statement(statements, "MINENCLOSEDAREA")
    return Metal(
        name=name,
        width=value("WIDTH"),
        spacing=spacing,
        pitch=pick(pitch),
        offset=pick(offset),
        direction=direction,
        area=_number(area[0], path) if area else 0.0,
        wide_width=wide_width,
        wide_spacing=wide_spacing,
        hole_area=_number(hole[0], path) if hole else 0.0,
    )


# magic tech drc section

_DISTANCE_ARG = {
    "width": 2, "spacing": 3, "surround": 3, "overhang": 3, "extend": 3,
    "area": 2, "widespacing": 4, "cifwidth": 2, "cifspacing": 3, "edge4way": 3,
}


def _logical_lines(lines):
    pending = ""
    for line in lines:
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        yield pending + line
        pending = ""
    if pending:
        yield pending


def _parse_magic(path):
    text = _read(path)
    lines = text.splitlines()
    sections = [i for i, line in enumerate(lines) if line.strip() == "drc"]
    starts = [i for i, line in enumerate(lines) if line.strip() == "cifoutput"]
    if not sections or not starts:
        raise TechError(f"{path}: no drc or cifoutput section, not a Magic tech file")

    cif_scale = None
    for line in lines[starts[0]:]:
        words = line.split()
        if words[:1] == ["scalefactor"]:
            if len(words) < 3 or words[2] not in ("nanometers", "nm", "angstroms"):
                raise TechError(f"{path}: cifoutput scalefactor without a unit: {line.strip()}")
            cif_scale = _number(words[1], path) * (0.1 if words[2] == "angstroms" else 1.0)
            break
    start = sections[0]
    end = next((i for i in range(start + 1, len(lines)) if lines[i].strip() == "end"), None)
    if end is None or cif_scale is None:
        raise TechError(f"{path}: drc section is not terminated or has no scale")
    drc_scale = 1.0
    for line in lines[start:end]:
        words = line.split()
        if words[:1] == ["scalefactor"]:
            drc_scale = _number(words[1], path)
            break
    unit = cif_scale / drc_scale / 1000.0

    rules = {}
    for line in _logical_lines(lines[start + 1:end]):
        line = line.strip()
        if not line or line.startswith("#") or '"' not in line:
            continue
        try:
            words = shlex.split(line)
        except ValueError:
            words = shlex.split(line + '"')
        keyword = words[0]
        if keyword not in _DISTANCE_ARG or len(words) <= _DISTANCE_ARG[keyword]:
            continue
        message = words[-1]
        match = re.search(r"\(([^()]+)\)\s*$", message)
        if not match:
            continue
        try:
            raw = float(words[_DISTANCE_ARG[keyword]])
        except ValueError:
            continue
        value = raw * unit * unit if keyword == "area" else raw * unit
        rule_id = match.group(1).strip()
        rules.setdefault(rule_id, []).append(Rule(rule_id, round(value, 6), keyword, str(path), line))
    if not rules:
        raise TechError(f"{path}: drc section holds no rule with an ID")
    return rules, unit


# klayout drc decks, for rules that magic does not state by ID; the first argument of a two-layer check may be
# a layer expression with one level of brackets, such as gate.not(uhvi)

_DECK_RULE = re.compile(
    r"\.(width|space|separation|enclosing|isolated|notch|overlap|enclosed)"
    r"\(\s*(?:[a-z_][a-z0-9_]*(?:\.[a-z_]+\([a-z0-9_]*\))*\s*,\s*)?([0-9.]+)[^)]*\)"
    r"\s*\.output\(\s*\"([^\"]+)\"")
_DECK_HOLES = re.compile(
    r"^\s*(\w+)\.holes\.with_area\(\s*(?:nil|0)\s*(?:,|\.\.)\s*([0-9.]+)\s*\)\s*\.output\(\s*\"([^\"]+)\"", re.M)
_DECK_AREA = re.compile(r"with_area\(\s*(?:nil|0)\s*(?:,|\.\.)\s*([0-9.]+)\s*\)\s*\.output\(\s*\"([^\"]+)\"")


def _parse_deck(path):
    text = _read(path)
    rules = {}
    for match in _DECK_RULE.finditer(text):
        kind, value, rule_id = match.groups()
        rules.setdefault(rule_id, []).append(Rule(rule_id, float(value), kind, str(path), match.group(0)))
    for match in _DECK_AREA.finditer(text):
        value, rule_id = match.groups()
        rules.setdefault(rule_id, []).append(Rule(rule_id, float(value), "area", str(path), match.group(0)))
    if not rules:
        raise TechError(f"{path}: no check with a rule ID and a distance")
    return rules


def _parse_deck_holes(path):
    holes = {}
    for layer, value, _ in _DECK_HOLES.findall(_read(path)):
        name = _ALIASES.get(layer, layer)
        holes[name] = max(holes.get(name, 0.0), float(value))
    return holes


# layer properties

_LYP_NAME = re.compile(r"<name>\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>")
_ALIASES = {"licon": "licon1", "li": "li1", "via1": "via", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}


def _parse_lyp(path):
    text = _read(path)
    layers = {}
    for name, purpose, layer, datatype in _LYP_NAME.findall(text):
        layers.setdefault((name, purpose), (int(layer), int(datatype)))
    if not layers:
        raise TechError(f"{path}: no layer names of the form 'name.purpose - L/D'")
    return layers


class Tech:
    """SKY130 rules from the PDK files: Tech.load() for the cached default set."""

    ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
    CUTS = ("mcon", "via", "via2", "via3", "via4")

    def __init__(self, lef, magic, lyp, deck=None, macro_deck=None):
        self.paths = {"lef": Path(lef), "magic": Path(magic), "lyp": Path(lyp), "deck": Path(deck) if deck else None,
                      "macro_deck": Path(macro_deck) if macro_deck else None}
        parsed = _parse_lef(lef)
        self.grid = parsed["grid"] or 0.005
        self.dbu = parsed["dbu"] or 0.001
        self._magic, self.magic_unit = _parse_magic(magic)
        self._deck = _parse_deck(deck) if deck else {}
        # the kit's KLayout macro deck states front-end rules that the other deck leaves out, such as lvtn.4b
        self._macro_deck = _parse_deck(macro_deck) if macro_deck else {}
        self._layers = _parse_lyp(lyp)

        self._sheet = {}
        self._cut_resistance = {}
        for name in self.ROUTING + self.CUTS:
            words = _statement(parsed["layers"].get(name, {}).get("statements", []), "RESISTANCE")
            if words and words[0] == "RPERSQ":
                self._sheet[name] = _number(words[1], lef)
            elif words:
                self._cut_resistance[name] = _number(words[0], lef)
        self._metals = {}
        holes = _parse_deck_holes(deck) if deck else {}
        for name in self.ROUTING:
            if name in parsed["layers"]:
                metal = _metal_from_lef(name, parsed["layers"][name], lef)
                # the tech LEF gives no enclosed area for met3 and up, the deck does
                if holes.get(name, 0.0) > metal.hole_area:
                    metal = dataclasses.replace(metal, hole_area=holes[name])
                self._metals[name] = metal
        self._vias = {}
        for i, name in enumerate(self.CUTS):
            if name not in parsed["layers"]:
                continue
            self._vias[name] = self._via_from_lef(name, self.ROUTING[i], self.ROUTING[i + 1], parsed, lef)

    @classmethod
    @functools.lru_cache(maxsize=None)
    def load(cls, pdk="sky130A", library="sky130_fd_sc_hd"):
        paths = default_paths(pdk, library)
        return cls(paths["lef"], paths["magic"], paths["lyp"], paths["deck"], paths["macro_deck"])

    def _via_from_lef(self, name, bottom, top, parsed, path):
        statements = parsed["layers"][name]["statements"]
        width = _statement(statements, "WIDTH")
        spacing = _statement(statements, "SPACING")
        if width is None or spacing is None:
            raise TechError(f"{path}: cut layer {name} has no WIDTH or SPACING")
        enclosure = {"BELOW": None, "ABOVE": None}
        for words in statements:
            if words[0] == "ENCLOSURE" and len(words) >= 4 and words[1] in enclosure:
                enclosure[words[1]] = (_number(words[2], path), _number(words[3], path))

        # viarule fallback for enclosures, and the array pitch
        array_pitch = None
        for rule in parsed["viarules"].values():
            layer = None
            cut_here = False
            found = {}
            for words in rule:
                if words[0] == "LAYER":
                    layer = words[1]
                    cut_here = cut_here or layer == name
                elif words[0] == "ENCLOSURE" and layer in (bottom, top):
                    found[layer] = (_number(words[1], path), _number(words[2], path))
                elif words[0] == "SPACING" and layer == name:
                    array_pitch = _number(words[1], path)
            if cut_here and enclosure["BELOW"] is None and bottom in found:
                enclosure["BELOW"] = tuple(sorted(found[bottom]))
            if cut_here and enclosure["ABOVE"] is None and top in found:
                enclosure["ABOVE"] = tuple(sorted(found[top]))
            if cut_here and array_pitch is not None:
                break
        if enclosure["BELOW"] is None or enclosure["ABOVE"] is None:
            raise TechError(f"{path}: no enclosure of {name} in {bottom} or {top}")
        return Via(
            name=name, bottom=bottom, top=top,
            cut=_number(width[0], path), spacing=_number(spacing[0], path),
            bottom_enclosure=tuple(sorted(enclosure["BELOW"])),
            top_enclosure=tuple(sorted(enclosure["ABOVE"])),
            array_pitch=array_pitch,
        )

    # layers

    def _gds(self, name, purpose):
        name = _ALIASES.get(name, name)
        if (name, purpose) not in self._layers:
            raise TechError(f"no GDS layer {name}.{purpose} in {self.paths['lyp']}")
        return self._layers[(name, purpose)]

    def layer(self, name):
        return self._gds(name, "drawing")

    def pin_layer(self, name):
        return self._gds(name, "pin")

    def label_layer(self, name):
        return self._gds(name, "label")

    def gds(self, name, purpose):
        return self._gds(name, purpose)

    # metals and vias

    def metal(self, name):
        name = _ALIASES.get(name, name)
        if name not in self._metals:
            raise TechError(f"no routing layer {name} in {self.paths['lef']}")
        return self._metals[name]

    def via(self, name):
        name = _ALIASES.get(name, name)
        if name not in self._vias:
            raise TechError(f"no cut layer {name} in {self.paths['lef']}")
        return self._vias[name]

    def via_between(self, lower, upper):
        for via in self._vias.values():
            if via.bottom == lower and via.top == upper:
                return via
        raise TechError(f"no via between {lower} and {upper}")

    def sheet_resistance(self, name):
        """Ohms per square of a routing layer, from the tech LEF."""
        name = _ALIASES.get(name, name)
        if name not in self._sheet:
            raise TechError(f"no RESISTANCE RPERSQ for {name} in {self.paths['lef']}")
        return self._sheet[name]

    def cut_resistance(self, name):
        """Ohms of one cut of a via layer, from the tech LEF."""
        name = _ALIASES.get(name, name)
        if name not in self._cut_resistance:
            raise TechError(f"no RESISTANCE for {name} in {self.paths['lef']}")
        return self._cut_resistance[name]

    @property
    def metals(self):
        return tuple(self._metals)

    # rules by id

    def rules(self, rule_id):
        found = self._magic.get(rule_id) or self._deck.get(rule_id) or self._macro_deck.get(rule_id)
        if not found:
            raise TechError(f"rule {rule_id!r} is in none of {self.paths['magic']}, {self.paths['deck']} and "
                            f"{self.paths['macro_deck']}")
        return list(found)

    def rule(self, rule_id):
        """First value of a rule ID in microns (um2 for area rules): Magic tech first, then the KLayout deck, then
        the KLayout macro deck."""
        return self.rules(rule_id)[0].value

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def um(self, dbu_value):
        return dbu_value * self.dbu

    def to_dbu(self, value):
        return int(round(value / self.dbu))
