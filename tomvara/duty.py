"""Forwarded-clock duty: clock readings, restart points and the logic's duty search."""
import pathlib
import subprocess

import numpy as np

from tomvara import measure, spice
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


# ONE NGSPICE SESSION

MARKER = "@@done@@"
CLAMP_GROUPS = ("state", "trim", "average")


class Session:
    """An interactive ngspice process fed command by command through a pipe.

    Every command's output is logged and checked like a batch run's log, so
    an error line fails the bench.
    """

    def __init__(self, folder, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, text):
        """Run TEXT (one command a line) and return what ngspice printed."""
        self.process.stdin.write(text + f"\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise spice.SimulationError(f"ngspice stopped during: {text.splitlines()[0]}")
            if line.rstrip().endswith(MARKER) and "echo" not in line:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        check(lines, text.splitlines()[0])
        return "".join(lines)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise spice.SimulationError(f"ngspice exited {code} at the end of the session")


def check(lines, what):
    """Raise on an error line of ngspice's output, as a batch run's log is checked."""
    for index, line in enumerate(lines):
        if not spice.ERROR.search(line):
            continue
        if "singular matrix" in line and spice.stepping_recovered(lines[index + 1:]):
            continue
        raise spice.SimulationError(f"{what}: {line.strip()}")


def clamp_group(node, trim, average):
    """The clamp group of NODE: the trim lines, the detector's clock average or the rest."""
    if node == average:
        return "average"
    if node.startswith(trim):
        return "trim"
    return "state"


def clamp_lines(index, groups):
    """Netlist lines that hold each node of INDEX at its own source through the operating point.

    A clamp is a switch closed by its group's gate, which the session raises
    for the operating point of a run, as an .ic line holds a node. The gate
    falls over the first 1 ps because a switch opened within 1 fs stalled the
    first time step. Gates start low.
    """
    if set(index) != set(groups):
        raise ValueError("every clamped node needs a group")
    unknown = set(groups.values()) - set(CLAMP_GROUPS)
    if unknown:
        raise ValueError(f"unknown clamp groups {sorted(unknown)}")
    lines = ["* RESTART CLAMPS"]
    for group in CLAMP_GROUPS:
        lines.append(f"vgate_{group} gate_{group} 0 pulse(0 0 0 1p 1p 1 2)")
    for node, number in sorted(index.items(), key=lambda item: item[1]):
        lines.append(f"vclamp{number} clamp{number} 0 0")
        lines.append(f"sclamp{number} {node} clamp{number} gate_{groups[node]} 0 restart_clamp")
    lines.append(".model restart_clamp sw vt=0.5 vh=0 ron=0.01 roff=1e12")
    return "\n".join(lines) + "\n"
