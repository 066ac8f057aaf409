# ------------------------------------------------------------------------------
# wrdata.py : strict reader for ngspice wrdata files
# ------------------------------------------------------------------------------

import math

import numpy as np


class DataError(Exception):
    """A simulator output file is missing, empty or garbled."""


def read(path, names):
    """Return the named columns of an ngspice wrdata file as arrays.

    The file must have been written with wr_vecnames set. Blocks appended with
    appendwrite repeat the header line, and are joined in order.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None

    header = None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if _is_header(fields):
            if header is not None and fields != header:
                raise DataError(f"{path}:{number}: header changes between blocks")
            header = fields
            continue
        if header is None:
            raise DataError(f"{path}:{number}: data before the header line")
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if header is None or not rows:
        raise DataError(f"{path}: no data")
    missing = [name for name in names if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def _is_header(fields):
    try:
        float(fields[0])
    except ValueError:
        return True
    return False
