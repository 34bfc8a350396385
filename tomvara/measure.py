"""Waveform measurements shared by the benches."""
import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where VALUE crosses LEVEL, linearly interpolated.

    EDGE is "rise", "fall" or "both".
    """
    time, value = _checked(time, value)
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise MeasureError(f"unknown edge {edge!r}")
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level=None, start=None, min_cycles=4):
    """Mean frequency from rising crossings after START, in Hz.

    LEVEL defaults to the mid-point of the waveform's range after START.
    """
    time, value = _checked(time, value)
    if start is not None:
        keep = time >= start
        time, value = time[keep], value[keep]
    if level is None:
        level = 0.5 * (value.max() + value.min())
    edges = crossings(time, value, level, "rise")
    if edges.size < min_cycles + 1:
        raise MeasureError(f"only {edges.size} rising crossings, need {min_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])
