import argparse
import math
import os
import re
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)

# a negative value given as a separate word, "-7u" or "-1e-3", is a value and not an option
NEGATIVE = re.compile(r"^-(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?(?:meg|[fpnumkg])?$", re.IGNORECASE)


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self._negative_number_matcher = NEGATIVE

    def error(self, message):
        raise UsageError(message)


def number(text, name):
    match = NUMBER.match(text.strip()) if isinstance(text, str) else None
    if not match:
        raise UsageError(f"--{name}: not a number: {text!r}")
    suffix = match.group(2) or ""
    # SPICE reads M as milli; a user who writes 10M for a frequency almost always means mega
    if suffix == "M":
        raise UsageError(f"--{name}: the suffix M is ambiguous in {text!r}: write m for milli or meg for mega")
    value = float(match.group(1)) * SUFFIX.get(suffix.lower(), 1.0)
    if not math.isfinite(value):
        raise UsageError(f"--{name}: not a finite number: {text!r}")
    return value


def output_file(text, name):
    """A file that a command will write: its folder exists, it is no folder, and it can be written."""
    if not isinstance(text, str) or not text.strip():
        raise UsageError(f"--{name}: empty path")
    path = Path(text)
    if path.is_dir():
        raise UsageError(f"--{name}: {text} is a folder, expected a file")
    folder = path.parent
    if not folder.is_dir():
        raise UsageError(f"--{name}: folder {folder} does not exist")
    _probe_write(path, name)
    return path


def output_folder(text, name, make_parents=False):
    """A folder that a command will write into; it is made when its parent exists (or always, for defaults)."""
    if not isinstance(text, str) or not text.strip():
        raise UsageError(f"--{name}: empty path")
    path = Path(text)
    if path.exists() and not path.is_dir():
        raise UsageError(f"--{name}: {text} is a file, expected a folder")
    if not path.exists():
        if not make_parents and not path.parent.is_dir():
            raise UsageError(f"--{name}: folder {path.parent} does not exist")
        try:
            path.mkdir(parents=make_parents, exist_ok=True)
        except OSError as error:
            raise UsageError(f"--{name}: cannot make folder {text}: {error.strerror}") from None
    _probe_write(path / ".dldo_sizer_write_probe", name, shown=text)
    return path


def _probe_write(path, name, shown=None):
    # os.access says yes to root for any file, so the probe opens the file for appending and removes what it made
    existed = path.exists()
    try:
        with open(path, "a"):
            pass
    except OSError as error:
        raise UsageError(f"--{name}: cannot write {shown or path}: {error.strerror}") from None
    if not existed:
        os.remove(path)
