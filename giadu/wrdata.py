import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# wrdata writes every value as d.ddde+dd. A number cut short loses its exponent or
# one exponent digit, and is refused here rather than read as another value.
NUMBER = re.compile(r"[-+]?\d+\.\d+e[-+]\d{2,3}|[-+]?(nan|inf)", re.IGNORECASE)


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Header names and data rows of a file from wrdata with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line is cut short")
    names = [name.lower() for name in lines[0][1].split()]

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields under a header of {len(names)}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasurementError(f"{path}:{number}: unreadable number in '{line.strip()}'")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, col = bad[0]
        raise MeasurementError(f"{path}:{lines[row + 1][0]}: {names[col]} is not a finite number")
    return names, data


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder")
    return folder


def format_figures(figures, digits=4):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return "\n".join(f"{name} = {value:.{digits}f}" for name, value in figures.items())


def run_cli(program, measure):
    """Print the figures that measure() returns, or only an error on stderr."""
    try:
        text = measure()
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0
