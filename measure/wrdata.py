# Run folder and ngspice output readers

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasureError(Exception):
    pass


def run_folder(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise MeasureError("no run folder: give one as the first argument or set SIGNOFF_DIR")
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not finite")
    return value


def read_text(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_wrdata(path, vectors):
    """Return the time column and one column per vector of an ngspice wrdata file.

    wrdata writes a time column before every vector, so each pair is checked
    against the first time column.
    """
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path.name} line {number}"
        if len(fields) % 2:
            raise MeasureError(f"{where}: odd number of columns ({len(fields)})")
        if len(fields) != 2 * vectors:
            raise MeasureError(f"{where}: {len(fields)} columns, expected {2 * vectors}")
        rows.append([parse_number(field, where) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, need at least 2")

    table = np.array(rows)
    time = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError(f"{path.name}: time column {column + 1} differs from column 1")
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 2
        raise MeasureError(f"{path.name}: time does not increase at data row {row}")
    return time, [table[:, column] for column in range(1, 2 * vectors, 2)]


def interpolate_crossing(time, value, index, level):
    """Time at which value passes level between samples index and index + 1."""
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(name, measure):
    """Run one measurement and print its figures, or explain on stderr and exit 1."""
    try:
        folder = run_folder(sys.argv)
        print(f"{name}: reading {folder}")
        print_figures(measure(folder))
    except (MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        print(f"{name}: no figure", file=sys.stderr)
        sys.exit(1)
