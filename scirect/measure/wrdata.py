# ngspice wrdata tables
import math
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case vector name.

    Every name in names must be present. The scale is returned under its own header name.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path} has {len(lines)} lines, a header and data needed")

    header = [word.lower() for word in lines[0].split()]
    if len(set(header)) != len(header):
        raise TableError(f"{path} repeats a column name")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise TableError(f"{path} has no column {', '.join(missing)}")

    columns = {name: [] for name in header}
    for count, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise TableError(f"{path} line {count} has {len(words)} values, expected {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path} line {count} is not numeric: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path} line {count} holds NaN or infinite values")
        for name, value in zip(header, values):
            columns[name].append(value)
    return {name: np.array(values) for name, values in columns.items()}
