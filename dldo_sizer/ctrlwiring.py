import argparse
import math
import sys
import tomllib
from pathlib import Path

from .sizing import OUTPUT as DESIGN
from .sizing import SizingError, load_design
from .wiring import WiringError, capacitor_value, statements

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "ctrl.spice"
BLOCK = ROOT / "build" / "extracted" / "dldo.spice"
OUTPUT = ROOT / "design" / "ctrl_wiring.toml"
SCHEMATIC = ROOT / "cells" / "ctrl.spice"
CELLS = ROOT / "cells"
GENERATOR = "python3 -m dldo_sizer.ctrlwiring"

# key in the design file and net of the extracted ctrl
SPINE = {
    "clk": "CLK",
    "up": "UP",
    "rst_n": "RST_N",
    "gclk_f": "gclk_f",
    "gclk_c": "gclk_c",
    "upq_f": "upq_f",
    "upq_c": "upq_c",
    "load_f": "load_f",
    "load_c": "load_c",
}
BUSES = {"pat": ("pat_f", "pat_c"), "gate": ("GF_N", "GC_N")}
GROUP_BITS = 16
BLOCK_KEYS = ("clk", "up", "fine_gate_max", "end")


def links(sizes):
    """Nets between neighbouring groups of a section: TOP to BELOW and BOTTOM to ABOVE."""
    found = []
    for section, bits in (("fine", sizes["fine_bits"]), ("coarse", sizes["coarse_bits"])):
        groups = -(-bits // GROUP_BITS)
        found += [f"{section}_top[{k}]" for k in range(groups - 1)]
        found += [f"{section}_bottom[{k}]" for k in range(1, groups)]
    return found


def capacitances(path):
    """Sum of the capacitors on each net of an extracted netlist, in farads; devices are left out."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: not found, signoff extract signoff/dldo.toml ctrl writes it")
    totals = {}
    for line_number, line in statements(path.read_text(errors="replace")):
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise WiringError(f"{path}:{line_number}: capacitor {words[0]} is not NAME NODE NODE VALUE")
        value = capacitor_value(path, line_number, words)
        first, second = words[1], words[2]
        if first == second:
            continue
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
    if not totals:
        raise WiringError(f"{path}: no capacitor found")
    return totals


def members(schematic, cells):
    """Net of ctrl to its (cell, port) members, from the LVS schematic and the macros' port orders."""
    lines = statements(Path(schematic).read_text()) if Path(schematic).is_file() else None
    if lines is None:
        raise WiringError(f"{schematic}: not found, python3 -m layout.ctrl_schematic writes it")
    orders, found = {}, {}
    for _, line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        cell = words[-1]
        if cell not in orders:
            orders[cell] = _ports(Path(cells) / f"{cell}.spice", cell)
        nodes = words[1:-1]
        if len(nodes) != len(orders[cell]):
            raise WiringError(f"{schematic}: {words[0]} has {len(nodes)} nodes for the {len(orders[cell])} ports of {cell}")
        for node, port in zip(nodes, orders[cell]):
            found.setdefault(node, []).append((cell, port))
    if not found:
        raise WiringError(f"{schematic}: no instance found")
    return found


def _ports(path, cell):
    if not path.is_file():
        raise WiringError(f"{path}: not found")
    for _, line in statements(path.read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise WiringError(f"{path}: no .subckt {cell}")


def nets(sizes):
    """Key to net: the spine nets, then every pattern and gate line."""
    found = dict(SPINE)
    widths = (sizes["fine_bits"], sizes["coarse_bits"])
    for key, buses in BUSES.items():
        for bus, width in zip(buses, widths):
            found |= {f"{bus}[{k}]": f"{bus}[{k}]" for k in range(width)}
    found |= {net: net for net in links(sizes)}
    return found


def table(values, sizes):
    """Spine figures by key, and the least and greatest pattern and gate line with their nets."""
    figures = {key: values[net] for key, net in SPINE.items()}
    widths = (sizes["fine_bits"], sizes["coarse_bits"])
    for key, buses in BUSES.items():
        bus_values = {f"{bus}[{k}]": values[f"{bus}[{k}]"] for bus, width in zip(buses, widths) for k in range(width)}
        low = min(bus_values, key=lambda net: (bus_values[net], net))
        high = max(bus_values, key=lambda net: (bus_values[net], net))
        figures |= {f"{key}_min": bus_values[low], f"{key}_min_net": low, f"{key}_max": bus_values[high],
                    f"{key}_max_net": high}
    fine_lines = {f"GF_N[{k}]": values[f"GF_N[{k}]"] for k in range(sizes["fine_bits"])}
    high = max(fine_lines, key=lambda net: (fine_lines[net], net))
    figures |= {"fine_gate_max": fine_lines[high], "fine_gate_max_net": high}
    link_values = {net: values[net] for net in links(sizes)}
    if link_values:
        high = max(link_values, key=lambda net: (link_values[net], net))
        figures |= {"link_max": link_values[high], "link_max_net": high}
    return figures


def spine(path, sizes, schematic=None, macros=None, cells=None):
    """Wiring in fF of every net that table() reports: the whole net, and without the macros' own part of it.

    The macros' part is the capacitance on each member port in the macro's own extraction.
    """
    totals = capacitances(path)
    wanted = nets(sizes)
    for net in wanted.values():
        if net not in totals:
            raise WiringError(f"{path}: no capacitor on {net}")
    whole = {net: totals[net] * 1e15 for net in wanted.values()}
    if schematic is None:
        return table(whole, sizes), None
    connected = members(schematic, cells)
    extracted, inside = {}, {}
    for net in wanted.values():
        if net not in connected:
            raise WiringError(f"{schematic}: no net {net}")
        inside[net] = 0.0
        for cell, port in connected[net]:
            if cell not in extracted:
                extracted[cell] = capacitances(Path(macros) / f"{cell}.spice")
            if port not in extracted[cell]:
                raise WiringError(f"{Path(macros) / f'{cell}.spice'}: no capacitor on {port}")
            inside[net] += extracted[cell][port]
    route = {net: whole[net] - inside[net] * 1e15 for net in wanted.values()}
    negative = [net for net, value in route.items() if value < 0]
    if negative:
        raise WiringError(f"the macros hold more than the whole net on {', '.join(negative)}")
    return table(whole, sizes), table(route, sizes)


def _block_net(totals, net, path):
    # Magic keeps the case of a labelled net and writes the others in lower case
    for name in (net, net.lower()):
        if name in totals:
            return totals[name]
    raise WiringError(f"{path}: no capacitor on {net}")


def block(path, sizes, schematic, macros, cells, core, array):
    """Routes in fF of the register's nets in the extracted block, beside the parts that each bench holds.

    clk is CLK_REG of the core and up is UP, less the core's own part of the net and the part on the
    members of ctrl's macros. A fine gate line is the whole line less the array's own part and its macros'
    part, so it holds the routes of ctrl, of the channel and of the core. end is the top fine bit's line.
    """
    totals = capacitances(path)
    inner = {"core": capacitances(core), "array": capacitances(array)}
    connected = members(schematic, cells)
    extracted = {}

    def macro_part(net):
        if net not in connected:
            raise WiringError(f"{schematic}: no net {net}")
        part = 0.0
        for cell, port in connected[net]:
            if cell not in extracted:
                extracted[cell] = capacitances(Path(macros) / f"{cell}.spice")
            if port not in extracted[cell]:
                raise WiringError(f"{Path(macros) / f'{cell}.spice'}: no capacitor on {port}")
            part += extracted[cell][port]
        return part

    def own(kind, port):
        if port not in inner[kind]:
            raise WiringError(f"{core if kind == 'core' else array}: no capacitor on {port}")
        return inner[kind][port]

    routes = {
        "clk": _block_net(totals, "CLK_REG", path) - own("core", "CLK_REG") - macro_part("CLK"),
        "up": _block_net(totals, "UP", path) - own("core", "UP") - macro_part("UP"),
    }
    fine = {f"GF_N[{k}]": _block_net(totals, f"GF_N[{k}]", path) - own("array", f"GF{k}")
            - macro_part(f"GF_N[{k}]") for k in range(sizes["fine_bits"])}
    routes = {key: value * 1e15 for key, value in routes.items()}
    fine = {net: value * 1e15 for net, value in fine.items()}
    negative = [net for net, value in list(routes.items()) + list(fine.items()) if value < 0]
    if negative:
        raise WiringError(f"the cells hold more than the whole net on {', '.join(negative)}")
    high = max(fine, key=lambda net: (fine[net], net))
    return routes | {"fine_gate_max": fine[high], "fine_gate_max_net": high,
                     "end": fine[f"GF_N[{sizes['fine_bits'] - 1}]"]}


def text(whole, route, sources, routes_in_block=None):
    lines = [f"# generated by {GENERATOR} from {', '.join(map(str, sources))}; do not edit",
             "# wiring capacitance of each net of ctrl in fF: every extracted capacitor with one end on the net,",
             "# to the supplies and to other nets; gate and junction capacitance are not in it",
             "", "# the whole net, inside the macros too", "[net_ff]"]
    for key, value in whole.items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:.2f}")
    if route is not None:
        lines += ["", "# the assembly's routes alone: the whole net less its members' own in each macro's extraction",
                  "[route_ff]"]
        for key, value in route.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:.2f}")
    if routes_in_block is not None:
        lines += ["", "# routes in the assembled dldo beside each bench's own part: CLK_REG and UP without the",
                  "# core's part, the fine gate lines without the array's and the macros' part", "[block_route_ff]"]
        for key, value in routes_in_block.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:.2f}")
    return "\n".join(lines) + "\n"


def read(path=OUTPUT):
    """The committed figures, checked for every key and a finite, positive value."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing; {GENERATOR} writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"{path} is not TOML: {error}") from None
    keys = list(SPINE) + [f"{bus}_{end}" for bus in BUSES for end in ("min", "max")]
    for name, wanted in (("net_ff", keys), ("route_ff", keys), ("block_route_ff", BLOCK_KEYS)):
        group = data.get(name)
        if not isinstance(group, dict):
            raise WiringError(f"{path}: no [{name}] table")
        for key in wanted:
            value = group.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise WiringError(f"{path}: {name}.{key} is missing or not a positive number")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="write the wiring capacitance of the ctrl spine nets")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help="extracted ctrl (default %(default)s)")
    parser.add_argument("--sizes", default=str(DESIGN), help="design file (default %(default)s)")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="LVS schematic of ctrl (default %(default)s)")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the macros' schematics (default %(default)s)")
    parser.add_argument("--macros", default=str(NETLIST.parent),
                        help="folder of the extracted ctrl_top and ctrl_group (default %(default)s)")
    parser.add_argument("--block", default=str(BLOCK),
                        help="extracted dldo, with dldo_core.spice and parray.spice beside it (default %(default)s)")
    parser.add_argument("--out", default=str(OUTPUT), help="output (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        sizes = load_design(args.sizes, {"fine_bits": int, "coarse_bits": int})
        whole, route = spine(args.netlist, sizes, args.schematic, args.macros, args.cells)
        folder = Path(args.block).parent
        in_block = block(args.block, sizes, args.schematic, args.macros, args.cells, folder / "dldo_core.spice",
                         folder / "parray.spice")
        sources = [args.netlist, Path(args.macros) / "ctrl_top.spice", Path(args.macros) / "ctrl_group.spice",
                   args.block, folder / "dldo_core.spice", folder / "parray.spice", args.schematic, args.sizes]
        names = []
        for path in sources:
            path = Path(path).resolve()
            names.append(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
        Path(args.out).write_text(text(whole, route, names, in_block))
    except (WiringError, SizingError, OSError) as error:
        print(f"ctrlwiring: {error}", file=sys.stderr)
        return 2
    print(f"ctrlwiring: wrote {args.out}")
    for key, value in whole.items():
        if not isinstance(value, str):
            print(f"ctrlwiring: {key} {value:.2f} fF, {route[key]:.2f} fF in the routes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
