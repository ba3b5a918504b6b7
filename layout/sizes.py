from dldo_sizer.sizing import OUTPUT as DESIGN
from dldo_sizer.sizing import SizingError as SizeError
from dldo_sizer.sizing import load_design

KEYS = {
    "n_units": int,
    "beta": int,
    "unit_w_um": float,
    "unit_l_um": float,
    "cout_units": int,
    "cout_unit_w_um": float,
    "cout_unit_l_um": float,
}


def load(path=DESIGN):
    """Sizes of the power path from the sizer's TOML, checked for every key the generators read."""
    return load_design(path, KEYS)
