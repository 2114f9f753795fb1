"""Reading ngspice wrdata tables, written with wr_singlescale and wr_vecnames."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A table or a waveform from which no figure can be taken."""


def read(path, names):
    """The named columns of a wrdata table as arrays; a name given twice in the header is complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")

    columns = {}
    for name in names:
        found = [index for index, word in enumerate(header) if word == name.lower()]
        if not found:
            raise MeasureError(f"{path}: no column {name}")
        if len(found) == 1:
            columns[name] = rows[:, found[0]]
        elif len(found) == 2 and found[1] == found[0] + 1:
            columns[name] = rows[:, found[0]] + 1j * rows[:, found[1]]
        else:
            raise MeasureError(f"{path}: column {name} appears {len(found)} times")
    return columns


def run_folder():
    """The folder of the current simulation run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(figures):
    """Print figures as 'name = value', the form the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(compute):
    """Run compute(folder) -> figures and print them; any failure exits non-zero."""
    try:
        report(compute(run_folder()))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
