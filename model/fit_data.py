"""lisca fit: bench output readers"""

import math
from pathlib import Path

import numpy as np


class FitError(Exception):
    """A bench output or netlist that cannot be used; the message says why."""


def read_blocks(path, names):
    """Columns of an ngspice wrdata file, one block per header line.

    names lists the expected column names; None accepts any name (the scale
    of an operating point). Returns a list of float arrays, one per block,
    each rows by columns.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    blocks = []
    rows = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        values = []
        for field in fields:
            try:
                values.append(float(field))
            except ValueError:
                values.append(None)
        if all(value is None for value in values):
            if len(fields) != len(names) or any(
                    want is not None and got != want for got, want in zip(fields, names)):
                raise FitError(f"{path} line {number}: header '{' '.join(fields)}', "
                               f"expected '{' '.join(str(n) for n in names)}'")
            rows = []
            blocks.append(rows)
            continue
        if rows is None:
            raise FitError(f"{path} line {number}: data before the header")
        if len(values) != len(names):
            raise FitError(f"{path} line {number}: {len(values)} columns, expected {len(names)}")
        if None in values:
            bad = fields[values.index(None)]
            raise FitError(f"{path} line {number}: '{bad}' is not a number")
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path} line {number}: not a finite number")
        rows.append(values)
    if not blocks:
        raise FitError(f"{path} holds no data")
    for index, rows in enumerate(blocks, start=1):
        if not rows:
            raise FitError(f"{path}: block {index} holds no rows")
    return [np.array(rows, dtype=float) for rows in blocks]


def read_single(path, names):
    """The one block of a wrdata file."""
    blocks = read_blocks(path, names)
    if len(blocks) != 1:
        raise FitError(f"{path} holds {len(blocks)} blocks, expected one")
    return blocks[0]


def read_provenance(folder):
    """Header and netlist that the run used, from fit_run.txt."""
    path = Path(folder) / "fit_run.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in lines:
        key, _, value = line.partition(" ")
        if key in ("header", "netlist") and value.strip():
            found[key] = value.strip()
    for key in ("header", "netlist"):
        if key not in found:
            raise FitError(f"{path} names no {key}")
    return found
