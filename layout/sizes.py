import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "dldo.toml"

KEYS = {
    "n_units": int,
    "beta": int,
    "unit_w_um": float,
    "unit_l_um": float,
    "cout_units": int,
    "cout_unit_w_um": float,
    "cout_unit_l_um": float,
}


class SizeError(Exception):
    pass


def load(path=DESIGN):
    """Sizes of the power path from the sizer's TOML, checked for every key the generators read."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: not found, dldo-sizer size writes it")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML: {error}") from None
    sizes = {}
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise SizeError(f"{path}: missing key{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    for key, kind in KEYS.items():
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise SizeError(f"{path}: {key} must be {'an integer' if kind is int else 'a number'}, found {value!r}")
        if value < 0 or (value == 0 and key != "beta"):
            raise SizeError(f"{path}: {key} must be {'at least 0' if key == 'beta' else 'positive'}, found {value!r}")
        sizes[key] = kind(value)
    return sizes
