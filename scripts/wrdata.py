"""Number rows of ngspice wrdata files."""

import math
import os

import numpy as np


def read_rows(path, error):
    """Return the rows of a wrdata file as lists of floats, all of one length.

    Raise the given exception class on a missing file, a row that is not all finite numbers,
    or rows of unequal length.
    """
    if not os.path.isfile(path):
        raise error(f"no data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise error(f"{path}:{number}: not a number row: {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise error(f"{path}:{number}: value is not finite: {line.strip()!r}")
            if rows and len(values) != len(rows[0]):
                raise error(f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
            rows.append(values)
    return rows


def read_columns(path, error, least_rows, purpose):
    """Return x and the vector columns of a wrdata file, which repeats x before each vector.

    Raise the given exception class on fewer than least_rows rows, an odd column count or
    x values that do not increase.
    """
    rows = read_rows(path, error)
    if len(rows) < least_rows:
        raise error(f"{path}: {len(rows)} rows, too few for {purpose}")
    if len(rows[0]) < 2 or len(rows[0]) % 2:
        raise error(f"{path}: {len(rows[0])} columns, expected x and value pairs")
    data = np.array(rows)
    x = data[:, 0]
    if np.any(np.diff(x) <= 0):
        raise error(f"{path}: x values do not increase")
    return x, [data[:, 2 * index + 1] for index in range(data.shape[1] // 2)]
