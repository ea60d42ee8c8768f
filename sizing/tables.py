"""Read tables written by ngspice's wrdata with wr_vecnames and wr_singlescale set."""
from pathlib import Path

import numpy as np


def load(path):
    """Columns of one table, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"table {path} is missing: run make tables")
    with path.open() as handle:
        names = handle.readline().split()
    if not names:
        raise ValueError(f"table {path} has no header line")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"table {path}: {data.shape[1]} columns under {len(names)} names")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"table {path} is empty or holds a non-finite value")
    return {name: data[:, i] for i, name in enumerate(names)}
