"""Reading what a bench wrote: ngspice wrdata tables and 'name = number' lines."""

import math
import os
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the deck did not write its record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()[:60]}'")
        rows.append([float(word) for word in words])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in names}


def read_values(path, names):
    """The last value printed as 'name = number' for each name; a missing or unreadable one is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in names:
            if not re.fullmatch(NUMBER, match[2]):
                raise MeasureError(f"{path}: {match[1]} = {match[2]} is not a number")
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def report(**figures):
    """Print figures as the sign-off tool reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def environment(name):
    """A variable that signoff sets for a command bench; a missing or empty one is an error."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value
