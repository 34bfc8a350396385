"""Forwarded-clock duty: clock readings, restart points and the logic's duty search."""
import pathlib

import numpy as np

from tomvara import measure
from tomvara.measure import MeasureError

MIDDLE = 16
BITS = 5


# CLOCK READINGS

def clock(time, value, supply, start, halves_within=None):
    """Duty at supply/2 crossings (%) and mean level over supply (%) in whole cycles after START.

    With HALVES_WITHIN the duty of the first and the second half of those
    cycles must agree within that many percent, or the clock has not settled.
    """
    time, value = measure.checked(time, value)
    supply = float(supply)
    if not supply > 0:
        raise MeasureError(f"supply {supply} must be positive")
    rising = measure.crossings(time, value, supply / 2, "rise")
    rising = rising[rising >= start]
    if rising.size < 3:
        raise MeasureError(f"only {rising.size} rising crossings after {start:g} s, need two whole cycles")
    if value.max() < 0.9 * supply or value.min() > 0.1 * supply:
        raise MeasureError("the clock does not swing from rail to rail")

    falling = measure.crossings(time, value, supply / 2, "fall")
    high = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings in the cycle from {begin:g} s")
        high.append(inside[0] - begin)
    high = np.array(high)
    period = np.diff(rising)
    duty = 100 * high.sum() / period.sum()
    level = measure._integral(time, value, rising[0], rising[-1]) / (rising[-1] - rising[0]) / supply * 100
    if halves_within is not None:
        if period.size < 4:
            raise MeasureError("the settling check needs four whole cycles")
        half = period.size // 2
        early = 100 * high[:half].sum() / period[:half].sum()
        late = 100 * high[-half:].sum() / period[-half:].sum()
        if abs(late - early) > halves_within:
            raise MeasureError(f"duty moved from {early:.4f} to {late:.4f} % within the window")
    return duty, level


def restart_time(time, value, mean, supply):
    """A time in the last whole cycle where an RC average of VALUE sits on its own mean.

    The ripple of a long RC average is the running integral of the clock
    minus its mean level, so it crosses its mean where that integral crosses
    its own average over the cycle, whatever the time constant. Starting the
    average there at the mean level leaves it settled.
    """
    time, value = measure.checked(time, value)
    rising = measure.crossings(time, value, supply / 2, "rise")
    if rising.size < 2:
        raise MeasureError("the restart needs a whole cycle")
    start, stop = rising[-2], rising[-1]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value) - mean
    running = np.concatenate(([0.0], np.cumsum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))))
    average = measure._integral(points, running, start, stop) / (stop - start)
    falls = measure.crossings(points, running - average, 0.0, "fall")
    if falls.size == 0:
        raise MeasureError("the ripple never crosses its mean within the cycle")
    return float(falls[-1])


# RAW FILES

def read_raw(path):
    """Names and values (points by variables) of a real binary ngspice rawfile."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"missing simulation output {path}")
    blob = path.read_bytes()
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise MeasureError(f"{path}: not a binary rawfile")
    lines = blob[:at].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1]
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
    except (StopIteration, ValueError, IndexError) as exc:
        raise MeasureError(f"{path}: unreadable header") from exc
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data, expected a transient")
    data = np.frombuffer(blob[at + len(marker):], dtype="<f8")
    if data.size != count * points or points < 2:
        raise MeasureError(f"{path}: {data.size} values for {points} points of {count} variables")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    return names, data


def node_voltages(names, data, at, leave_out=()):
    """Every node voltage at time AT, interpolated, but device-internal nodes and those named in LEAVE_OUT.

    Names are given without v( ); a node starting with a LEAVE_OUT entry is left out.
    """
    if names[0] != "time":
        raise MeasureError("the first variable must be time")
    time = data[:, 0]
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} s is outside the run")
    nodes = {}
    for index, name in enumerate(names[1:], start=1):
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or any(node.startswith(prefix) for prefix in leave_out):
            continue
        nodes[node] = float(np.interp(at, time, data[:, index]))
    return nodes


# DUTY SEARCH

def search(decide, middle=MIDDLE, bits=BITS):
    """The logic's duty search, decision for decision.

    DECIDE(code, chop) returns the synchronised duty_hi for a trial code. A
    trial bit is kept while duty_hi is low, the chop-high pass starts again
    from the middle code, and the driven code is the mean of the two passes
    rounded up. Returns the code with chop low, with chop high, the driven
    code and the trials as (chop, code, duty_hi).
    """
    trials = []
    codes = []
    for chop in (0, 1):
        result = 0
        for bit in range(bits - 1, -1, -1):
            trial = result | (1 << bit)
            if bit == bits - 1 and trial != middle:
                raise ValueError(f"the first trial {trial} is not the middle code {middle}")
            high = bool(decide(trial, chop))
            trials.append((chop, trial, high))
            if not high:
                result = trial
        codes.append(result)
    final = (codes[0] + codes[1] + 1) >> 1
    return codes[0], codes[1], final, trials
