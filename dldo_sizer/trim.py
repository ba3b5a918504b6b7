from dldo_sizer.sizing import OUTPUT as DESIGN
from dldo_sizer.sizing import SizingError, load_design

KEYS = {
    "trim_bits": int,
    "trim_unit_w_um": float,
    "trim_range_mv": float,
    "trim_step_mv": float,
}


def load(path=DESIGN):
    return load_design(path, KEYS)


def full_code(bits):
    return 2 ** bits - 1


def lines(bits):
    """Trim inputs of the cell, magnitude LSB first and the sign last."""
    return [f"TRIM{k}" for k in range(bits + 1)]


def ports(bits):
    return ["CLK", "VREF", "VFB", "UP", "UPB", *lines(bits), "VDD", "VSS"]


__all__ = ["DESIGN", "KEYS", "SizingError", "full_code", "lines", "load", "ports"]
