import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dldo_sizer.sizing import SizingError
from layout import ctrl_netlist

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "layout/ctrl_schematic.py"
CELLS = ROOT / "cells"
SUPPLIES = ("VDD", "VSS")
CONSTANTS = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Netlist:
    name: str
    ports: list
    instances: list

    def nets(self):
        """Every net with its (instance, pin) members, in first-seen order."""
        found = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                found.setdefault(net, []).append((instance.name, pin))
        return found


def bit(name, index):
    return f"{name}[{index}]"


def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def _range(text):
    match = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", text.strip())
    if not match:
        raise NetlistError(f"bad range {text!r}")
    high, low = int(match.group(1)), int(match.group(2))
    return list(range(high, low - 1, -1)) if high >= low else list(range(high, low + 1))


def _bits(expression, widths):
    """Bits of a connection, most significant first."""
    expression = expression.strip()
    if expression.startswith("{"):
        if not expression.endswith("}"):
            raise NetlistError(f"unclosed concatenation {expression!r}")
        bits = []
        for part in _split(expression[1:-1]):
            bits += _bits(part, widths)
        return bits
    match = re.fullmatch(r"(\d+)'b([01]+)", expression)
    if match:
        count, value = int(match.group(1)), match.group(2)
        value = value.rjust(count, "0")
        if len(value) != count:
            raise NetlistError(f"constant {expression!r} is wider than its size")
        return [CONSTANTS[digit] for digit in value]
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*(\[[^\]]*\])?", expression)
    if not match:
        raise NetlistError(f"cannot read connection {expression!r}")
    name, select = match.group(1), match.group(2)
    if name not in widths:
        raise NetlistError(f"{name} is not declared")
    declared = widths[name]
    if select is None:
        return [name] if declared is None else [bit(name, k) for k in declared]
    if declared is None:
        raise NetlistError(f"{name} is a scalar but is indexed")
    inner = select[1:-1]
    indices = _range(select) if ":" in inner else [int(inner)]
    for k in indices:
        if k not in declared:
            raise NetlistError(f"{name}[{k}] is out of range")
    return [bit(name, k) for k in indices]


def _split(text):
    parts, depth, start = [], 0, 0
    for i, char in enumerate(text):
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif char == "," and depth == 0:
            parts.append(text[start:i])
            start = i + 1
    parts.append(text[start:])
    return [part for part in parts if part.strip()]


def parse_verilog(text, port_orders):
    """Structural Verilog of one module, as layout/ctrl_netlist.py writes it.

    port_orders maps each instantiated cell to its subcircuit ports; a bus port of the cell is connected bit by bit,
    least significant bits together, and its width must equal the connection's.
    """
    text = _strip(text)
    match = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError("no module ... endmodule found")
    name, header, body = match.groups()
    widths = {}
    ports = []
    for declaration in _split(header):
        found = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+)?(\[[^\]]*\])?\s*(\w+)\s*", declaration)
        if not found:
            raise NetlistError(f"cannot read port {declaration.strip()!r}")
        _, select, port = found.groups()
        widths[port] = _range(select) if select else None
        ports += [port] if select is None else [bit(port, k) for k in sorted(widths[port])]

    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        found = re.fullmatch(r"wire\s+(\[[^\]]*\])?\s*(\w+)", statement)
        if found:
            select, net = found.groups()
            widths[net] = _range(select) if select else None
            continue
        found = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", statement, re.S)
        if not found:
            raise NetlistError(f"cannot read statement {statement[:60]!r}")
        cell, instance, connections = found.groups()
        if cell not in port_orders:
            raise NetlistError(f"{instance}: no subcircuit for {cell}")
        buses = _buses(port_orders[cell])
        pins = {}
        for connection in _split(connections):
            found = re.fullmatch(r"\s*\.(\w+)\s*\((.*)\)\s*", connection, re.S)
            if not found:
                raise NetlistError(f"{instance}: cannot read connection {connection.strip()!r}")
            pin, expression = found.groups()
            if pin not in buses:
                raise NetlistError(f"{instance}: {cell} has no pin {pin}")
            bits = _bits(expression, widths)
            members = buses[pin]
            if len(bits) != len(members):
                raise NetlistError(f"{instance}.{pin}: {len(members)} bits connected to {len(bits)}")
            for member, net in zip(members, reversed(bits)):
                pins[member] = net
        for supply in SUPPLIES:
            if supply in port_orders[cell]:
                pins[supply] = supply
        missing = [port for port in port_orders[cell] if port not in pins]
        if missing:
            raise NetlistError(f"{instance}: {cell} pins left open: {' '.join(missing)}")
        instances.append(Instance(cell, instance, pins))
    return Netlist(name, ports + list(SUPPLIES), instances)


def _buses(ports):
    """Pin name to its bits, least significant first."""
    buses = {}
    for port in ports:
        found = re.fullmatch(r"(\w+)\[(\d+)\]", port)
        if found:
            buses.setdefault(found.group(1), []).append((int(found.group(2)), port))
        else:
            buses[port] = [(0, port)]
    return {name: [port for _, port in sorted(bits)] for name, bits in buses.items()}


def port_order(path, cell):
    """Ports of .subckt cell in a SPICE file, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise NetlistError(f"{path} has no .subckt {cell}")
    return match.group(1).split()


def load(sizes_path, cells=CELLS):
    """The ctrl netlist from the design file, and the port orders of the macro schematics it was read with."""
    sizes = ctrl_netlist.load(sizes_path)
    orders = {cell: port_order(Path(cells) / f"{cell}.spice", cell) for cell in ("ctrl_top", "ctrl_group")}
    return parse_verilog(ctrl_netlist.netlist(sizes, sizes_path), orders), orders


def spice(netlist, orders, source):
    lines = [f"* {netlist.name}: generated by {GENERATOR} from {source}; do not edit",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for instance in netlist.instances:
        nodes = " ".join(instance.pins[port] for port in orders[instance.cell])
        lines.append(f"X{instance.name} {nodes} {instance.cell}")
    lines += [f".ends {netlist.name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.ctrl_schematic",
                                     description="write the LVS schematic of the ctrl assembly")
    parser.add_argument("--sizes", default=str(ctrl_netlist.DESIGN), help="design file (default %(default)s)")
    parser.add_argument("--cells", default=str(CELLS), help="folder of ctrl_top.spice and ctrl_group.spice")
    parser.add_argument("--out", default=str(ROOT / "build" / "cells" / "ctrl.spice"))
    args = parser.parse_args(argv)
    try:
        source = Path(args.sizes).resolve()
        source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
        netlist, orders = load(args.sizes, args.cells)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(spice(netlist, orders, source))
    except (SizingError, NetlistError, OSError) as error:
        print(f"ctrl_schematic: {error}", file=sys.stderr)
        return 2
    print(f"ctrl_schematic: wrote {out} with {len(netlist.instances)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
