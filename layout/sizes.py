from dldo_sizer.sizing import OUTPUT as DESIGN
from dldo_sizer.sizing import SizingError as SizeError
from dldo_sizer.sizing import MIN_L_UM, load_design

KEYS = {
    "fine_bits": int,
    "coarse_bits": int,
    "coarse_ratio": int,
    "beta": int,
    "unit_w_um": float,
    "unit_l_um": float,
    "cout_units": int,
    "cout_unit_w_um": float,
    "cout_unit_l_um": float,
}



def load(path=DESIGN):
    """Sizes of the power path from the sizer's TOML, checked for every key the generators read.

    load_design refuses an unknown key and a unit_l_um below MIN_L_UM."""
    return load_design(path, KEYS)


def coarse_width(sizes):
    return round(sizes["coarse_ratio"] * sizes["unit_w_um"], 6)
