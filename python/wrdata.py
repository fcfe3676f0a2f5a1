# ============================================================================
# wrdata.py  --  reader of ngspice wrdata tables
# ============================================================================
import numpy as np


class WrdataError(Exception):
    pass


def read_columns(path, columns):
    """Return the rows of a wrdata file as an array of finite numbers.

    A first line of vector names, as ``wr_vecnames`` writes it, is skipped.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WrdataError(f"{path}: {error.strerror}") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not _is_number(fields[0]):
            continue
        if len(fields) != columns:
            raise WrdataError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WrdataError(f"{path}:{number}: not a number") from error

    if not rows:
        raise WrdataError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: value is not finite")
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
