import argparse
import sys
from pathlib import Path

from .numbers import UsageError, number


class WiringError(ValueError):
    pass


def statements(text):
    lines = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((index, line))
    return lines


def capacitor_value(path, line_number, words):
    """Value in farads of a capacitor line NAME NODE NODE VALUE, checked."""
    if len(words) < 4:
        raise WiringError(f"{path}:{line_number}: capacitor {words[0]} is not NAME NODE NODE VALUE")
    try:
        value = number(words[3], words[0])
    except UsageError:
        raise WiringError(f"{path}:{line_number}: capacitor {words[0]} has no value: {words[3]!r}") from None
    if value < 0:
        raise WiringError(f"{path}:{line_number}: capacitor {words[0]} is negative: {words[3]!r}")
    return value


def wiring_capacitance(path, net="VOUT", other=None):
    """Sum of the capacitors with one end on net (and the other on other, if given), in farads.

    Devices (X lines, the MIM units among them) are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: not found, signoff extract writes it")
    total, seen, capacitors = 0.0, False, 0
    for line_number, line in statements(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if net in words[1:]:
            seen = True
        if words[0][0] not in "cC":
            continue
        value = capacitor_value(path, line_number, words)
        ends = words[1:3]
        if net in ends and ends[0] != ends[1] and (other is None or other in ends):
            total += value
            capacitors += 1
    if not seen:
        raise WiringError(f"{path}: no net {net}")
    if not capacitors:
        raise WiringError(f"{path}: no capacitor on {net}" + (f" to {other}" if other else ""))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dldo_sizer.wiring")
    parser.add_argument("netlists", nargs="+", help="extracted netlists, as signoff extract writes them")
    parser.add_argument("--net", default="VOUT")
    parser.add_argument("--to", help="count only the capacitors from --net to this net")
    args = parser.parse_args(argv)
    try:
        values = {path: wiring_capacitance(path, args.net, args.to) for path in args.netlists}
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    for path, value in values.items():
        print(f"wiring: {path}: {value * 1e15:.1f} fF on {args.net}" + (f" to {args.to}" if args.to else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
