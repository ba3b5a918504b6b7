from dldo_sizer.sizing import OUTPUT as DESIGN
from dldo_sizer.sizing import SizingError as SizeError
from dldo_sizer.sizing import load_design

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

# shortest channel of sky130_fd_pr__pfet_01v8_lvt in the kit's models
MIN_L_UM = 0.35


def load(path=DESIGN):
    """Sizes of the power path from the sizer's TOML, checked for every key the generators read."""
    sizes = load_design(path, KEYS)
    if sizes["unit_l_um"] < MIN_L_UM - 1e-9:
        raise SizeError(f"{path}: unit_l_um must be at least {MIN_L_UM}, found {sizes['unit_l_um']!r}")
    return sizes


def coarse_width(sizes):
    return round(sizes["coarse_ratio"] * sizes["unit_w_um"], 6)
