"""Waveform measurements shared by the benches."""
import numpy as np


class MeasureError(ValueError):
    pass


def checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def _level(level):
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError(f"level {level} is not a number")
    return level


def _edge_train(edges, name, minimum=1):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} edges in a one-dimensional array")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} holds a time that is not a number")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} times must increase")
    return edges


def _window(time, start, stop):
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {start} to {stop} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} is outside the waveform")
    return start, stop


def _integral(time, value, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside],
                              [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def crossings(time, value, level, edge="rise"):
    """Times where VALUE crosses LEVEL, linearly interpolated.

    EDGE is "rise", "fall" or "both".
    """
    time, value = checked(time, value)
    level = _level(level)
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


def edges(time, value, level):
    """Rising crossing times of LEVEL."""
    return crossings(time, value, level, "rise")


def frequency(time, value, level=None, start=None, min_cycles=4):
    """Mean frequency from rising crossings after START, in Hz.

    LEVEL defaults to the mid-point of the waveform's range after START.
    """
    time, value = checked(time, value)
    if start is not None:
        keep = time >= start
        time, value = time[keep], value[keep]
    if level is None:
        level = 0.5 * (value.max() + value.min()) if value.size else 0.0
    rising = crossings(time, value, level, "rise")
    if rising.size < min_cycles + 1:
        raise MeasureError(f"only {rising.size} rising crossings, need {min_cycles + 1}")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def phase_error(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time minus its own, in s.

    Positive when the feedback lags. Each feedback edge may serve one reference
    edge only, and must lie within half a reference period of it.
    """
    ref = _edge_train(ref_edges, "reference", 2)
    fb = _edge_train(fb_edges, "feedback", 2)

    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before = after - 1
    nearest = np.where(np.abs(fb[after] - ref) < np.abs(fb[before] - ref), after, before)
    if np.any(np.diff(nearest) == 0):
        raise MeasureError("two reference edges share one feedback edge")

    error = fb[nearest] - ref
    if np.any(np.abs(error) >= 0.5 * np.median(np.diff(ref))):
        raise MeasureError("a feedback edge is half a period or more from its reference edge")
    return error


def hold_error(ref_edges, fb_edges, last=32):
    """Largest magnitude of the phase error over the last LAST reference cycles, in s."""
    ref = _edge_train(ref_edges, "reference")
    if last < 2 or ref.size < last:
        raise MeasureError(f"{ref.size} reference edges, need the last {last}")
    return float(np.max(np.abs(phase_error(ref[-last:], fb_edges))))


def charge(time, current, start, stop):
    """Integral of CURRENT from START to STOP, in C."""
    time, current = checked(time, current)
    start, stop = _window(time, start, stop)
    return _integral(time, current, start, stop)


def mean_power(time, voltage, current, start, stop):
    """Mean of VOLTAGE times CURRENT from START to STOP, in W.

    VOLTAGE is a waveform or a constant. CURRENT flows into the circuit, which
    is the negative of an ngspice source's branch current.
    """
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(np.shape(current), voltage)
    time, current = checked(time, current)
    time, voltage = checked(time, voltage)
    start, stop = _window(time, start, stop)
    return _integral(time, voltage * current, start, stop) / (stop - start)


def duty(time, value, level, start=None):
    """High time over period, averaged over whole cycles after START, in percent."""
    time, value = checked(time, value)
    if start is not None:
        keep = time >= start
        time, value = time[keep], value[keep]
    rising = crossings(time, value, level, "rise")
    falling = crossings(time, value, level, "fall")
    if rising.size < 2:
        raise MeasureError(f"only {rising.size} rising crossings, need a whole cycle")

    # crossings of one level alternate, so each whole cycle holds one fall
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    high = falling - rising[:-1]
    return float(100.0 * high.sum() / (rising[-1] - rising[0]))


def cycle_counts(fast_edges, slow_edges):
    """Fast edges in each interval between successive slow edges.

    An interval includes its opening slow edge's time and excludes its closing one.
    """
    fast = _edge_train(fast_edges, "fast")
    slow = _edge_train(slow_edges, "slow", 2)
    return np.diff(np.searchsorted(fast, slow, side="left"))


def centred_counts(fast_edges, slow_edges):
    """cycle_counts with each slow edge moved to the middle of its fast cycle.

    A fast edge that lands on a slow edge can then be neither counted twice nor
    missed. Every slow edge must lie between two fast edges.
    """
    fast = _edge_train(fast_edges, "fast", 2)
    slow = _edge_train(slow_edges, "slow", 2)
    before = np.searchsorted(fast, slow, side="right") - 1
    if np.any(before < 0) or np.any(before + 1 >= fast.size):
        raise MeasureError("a slow edge lies outside the fast edges")
    return cycle_counts(fast, 0.5 * (fast[before] + fast[before + 1]))
