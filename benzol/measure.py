"""Periods from threshold crossings, and the count a window should give."""
import numpy as np


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(value, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")

    below = v < level
    if edge == "rise":
        idx = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        idx = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level, edge="rise"):
    """Successive periods between crossings of one edge."""
    return np.diff(crossings(time, value, level, edge))


def mean_period(time, value, level, edge="rise", skip=2):
    """Mean period after the first skip periods."""
    p = periods(time, value, level, edge)[skip:]
    if p.size < 1:
        raise ValueError("too few periods to average")
    return float(np.mean(p))


def expected_count(n, t_meas, t_ref):
    """Reference cycles in a window of 2^N measurement periods."""
    if t_meas <= 0 or t_ref <= 0:
        raise ValueError("periods must be positive")
    if not 0 <= int(n) <= 15 or int(n) != n:
        raise ValueError("N must be a whole number from 0 to 15")
    return (2 ** int(n)) * t_meas / t_ref
