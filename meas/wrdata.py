# ----------------------------------------------------------------------
# wrdata.py  column pairs that ngspice's wrdata writes
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np

MIN_ROWS = 10


def load(path, signals):
    """The shared axis (time or frequency) and the signals of a wrdata file.

    wrdata writes one (axis, value) column pair for each vector, so every
    pair must carry the same rising axis.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    if not text.strip():
        raise ValueError(f"{path}: empty")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != 2 * signals:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {2 * signals}")
    if len(table) < MIN_ROWS:
        raise ValueError(f"{path}: {len(table)} rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    axis = table[:, 0]
    if any(np.any(table[:, 2 * k] != axis) for k in range(1, signals)):
        raise ValueError(f"{path}: the axis columns differ")
    if np.any(np.diff(axis) <= 0.0):
        raise ValueError(f"{path}: the axis does not rise")
    return axis, [table[:, 2 * k + 1] for k in range(signals)]
