import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_ROWS = 3


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    scale_name: str
    column: str
    scale: np.ndarray
    values: np.ndarray

    def __len__(self):
        return len(self.scale)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_sweep(path, column, scale="frequency", min_rows=MIN_ROWS):
    """Read one column of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SweepError(f"{path}: not a text file") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise SweepError(f"{path}: the file is empty")

    # header
    names = lines[0][1].split()
    if all(_is_number(name) for name in names):
        raise SweepError(f"{path}: no header line (set wr_vecnames before wrdata)")
    if names[0] != scale:
        raise SweepError(f"{path}: the first column is {names[0]!r}, expected the scale {scale!r}")
    if len(set(names)) != len(names):
        raise SweepError(f"{path}: repeated column names {names} (set wr_singlescale before wrdata)")
    if column not in names[1:]:
        raise SweepError(f"{path}: no column {column!r} among {names[1:]}")
    index = names.index(column)

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise SweepError(f"{path}, line {number}: {len(fields)} fields, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path}, line {number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < min_rows:
        raise SweepError(f"{path}: {len(rows)} rows, at least {min_rows} are needed")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise SweepError(f"{path}, line {number}: {scale} is not strictly ascending")
    return Sweep(scale, column, data[:, 0], data[:, index])
