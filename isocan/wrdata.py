# ----------------------------------------------------------------------------
# wrdata.py : reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .checks import MeasurementError


@dataclass(frozen=True)
class Table:
    """One wrdata file: the sweep scale and each vector by name.

    Names are kept as ngspice writes them and looked up without regard to case,
    because ngspice folds vector names itself.
    """

    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise MeasurementError(f"{self.path}: no vector {name} (has {known})")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    The first column is the scale (time or frequency). A name written twice in a
    row is a complex vector (real part, then imaginary part). Every number must
    parse and be finite, every row must have one field per header name, and the
    file must hold at least one row.
    """
    path = Path(path)
    with path.open() as handle:
        lines = handle.read().splitlines()

    # Header
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{path}: empty, or no header line")
    names = lines[0].split()
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: header is numeric (write with wr_vecnames set)")
    columns = _columns(path, names)

    # Rows
    rows = []
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        rows.append([_number(path, number, field) for field in fields])
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)

    # Vectors
    vectors = {}
    for name, (first, count) in columns.items():
        if count == 1:
            vectors[name.lower()] = data[:, first]
        else:
            vectors[name.lower()] = data[:, first] + 1j * data[:, first + 1]
    return Table(str(path), names[0], data[:, 0], vectors)


def _columns(path, names):
    """Map each vector name to its first column and its column count (1 or 2)."""
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        count = 2 if index + 1 < len(names) and names[index + 1] == name else 1
        key = name.lower()
        if key == names[0].lower():
            raise MeasurementError(
                f"{path}: scale {name} repeated (write with wr_singlescale set)")
        if key in {known.lower() for known in columns}:
            raise MeasurementError(f"{path}: vector {name} appears twice apart")
        if count == 2 and index + 2 < len(names) and names[index + 2] == name:
            raise MeasurementError(f"{path}: vector {name} has more than two columns")
        columns[name] = (index, count)
        index += count
    if not columns:
        raise MeasurementError(f"{path}: header names no vector")
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}:{line}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{line}: not finite: {text!r}")
    return value
