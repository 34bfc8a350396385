"""Phase noise and integrated jitter of the locked loop, from simulated sensitivities and device noise."""
import concurrent.futures
import csv
import dataclasses
import json
import re

import numpy as np

from tomvara import dividers, ldo, linear, model, oscillator, spice
from tomvara.measure import crossings

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

BAND = (1e4, 1e8)
GRID_POINTS = 400
# The reference's floor is an assumption given for a 125 MHz carrier. It is
# held in dBc/Hz at whatever reference a run uses.
REFERENCE_FLOOR_DBC = -150.0     # dBc/Hz
FLOOR_FREQUENCY = 125e6

# Every run starts from the true operating point with this pulse from outn to
# outp. An .ic on the tank nodes would be held in the operating point as well
# and drive about 19 mA of DC through the coil.
START_CURRENT = 10e-3
START_WIDTH = 50e-12


@dataclasses.dataclass(frozen=True)
class Windows:
    """Run lengths and read windows of the noise runs."""
    # At slow (125 C) the oscillator still settled at 7 ns: with the kicked run
    # doubled the pair's row moved 3.2 % from a 7 ns start and 1.2 % from 10 ns.
    kick_start: float = 10e-9        # start-up before the settled cycle and the first kick
    kick_spacing: int = 7            # oscillator cycles between kicks
    tail_settle: float = 6e-9        # start-up, and settling after the tail current steps
    tail_read: float = 4e-9          # each tail current's frequency window
    sweep_decade: int = 2            # .noise points a decade of the held oscillator
    # The pump deck's smallest row (drivers and loads, under 0.01 fs) moved 8 to
    # 13 % with 2 points a decade doubled and 0.6 % with 8 doubled.
    pump_decade: int = 8             # .noise points a decade of the pumps and filters
    grid_points: int = GRID_POINTS   # integration grid
    kick_step: float = 2e-12         # largest step of the kicked transient
    tail_step: float = 4e-12         # largest step of the tail transient

    def doubled(self, term):
        """These windows with TERM's run length, read window or resolution doubled."""
        if term == "isf":
            return dataclasses.replace(self, kick_start=2 * self.kick_start, kick_spacing=2 * self.kick_spacing)
        if term == "tail":
            return dataclasses.replace(self, tail_settle=2 * self.tail_settle, tail_read=2 * self.tail_read)
        if term == "sweep":
            return dataclasses.replace(self, sweep_decade=2 * self.sweep_decade, pump_decade=2 * self.pump_decade)
        if term == "grid":
            return dataclasses.replace(self, grid_points=2 * self.grid_points)
        if term == "step":
            return dataclasses.replace(self, kick_step=self.kick_step / 2, tail_step=self.tail_step / 2)
        raise ValueError(f"no window for {term!r}")


# KLU takes about a tenth less CPU time than SPARSE on the transients, and
# against SPARSE it moved the jitter by under 0.01 % at tt, slow and fast.
# ngspice refuses it for a noise analysis, so the noise decks keep SPARSE.
TRANSIENT_OPTIONS = ".option method=trap klu\n"


def start_pulse():
    """The start-up kick, a differential current pulse on the tank."""
    return (f"istart outn outp pulse(0 {START_CURRENT:g} 10p 10p 10p {START_WIDTH:g} 1)\n")


class NoiseError(spice.SimulationError):
    pass


# IMPULSE SENSITIVITY

# Twelve kicks a tank node. The fifth-harmonic fit (eleven terms) then has one
# sample to spare, and with the step halved the pair's row moved 9 % at slow;
# sixteen held slow but moved the small tank rows 3 to 6 % at tt and fast,
# where twelve hold (failure note on the ISF kick fit).
KICK_NODES = {"outp": 12, "outn": 12, "tail": 8}
KICK_CHARGE = 20e-15            # about 2 % of the tank node's peak charge
KICK_RAMP = 2e-12               # triangle of 4 ps
FIT_START = 5e-9                # crossings before this are start-up
FIT_RESIDUAL = 0.05             # of the kicks' rms shift, at most
DELIVERED = 0.05                # largest error of a kick's charge as the transient took it
KICK_BLANK = 0.6e-9             # crossings this soon after a kick are left out
# The phase keeps moving after a kick while the amplitude recovers, through the
# varactors' AM-to-PM conversion. Two exponentials with these time constants
# carry that tail, so each kick's full shift is read long before it has settled.
# With 0.4 and 2 ns the 7 cycles between kicks left the slow tail's size loose,
# and the pair's row moved by 4 to 5 % with the kick spacing doubled.
RECOVERY = (0.2e-9, 0.6e-9)
# The oscillator still drifts by a few hundred kHz over the run, which an
# order of 4 followed less well on the longer runs of the convergence check.
BASELINE_ORDER = 8
HARMONICS = 5
BIAS_POINTS = 12


def kick_schedule(frequency, counts=None, start=Windows.kick_start, spacing=Windows.kick_spacing,
                  charge=KICK_CHARGE):
    """Kicks as (time, node, charge), the nodes taken in turn and the signs alternating.

    Each node's kicks step through one cycle at the nominal FREQUENCY, so the
    phases are spread however far the real frequency lies from it.
    """
    counts = dict(KICK_NODES if counts is None else counts)
    order = []
    index = {node: 0 for node in counts}
    while len(order) < sum(counts.values()):
        for node, count in counts.items():
            if index[node] < count:
                order.append((node, index[node], count))
                index[node] += 1
    period = 1 / frequency
    kicks = []
    for number, (node, step, count) in enumerate(order):
        time = start + number * spacing * period + step / count * period
        kicks.append((time, node, charge * (-1) ** number))
    return kicks


def kick_sources(kicks):
    """One PWL current source a node, a triangle of the given charge at each kick."""
    lines = []
    for node in sorted({node for _, node, _ in kicks}):
        points = ["0 0"]
        for time, target, charge in kicks:
            if target == node:
                peak = charge / KICK_RAMP
                points += [f"{time - KICK_RAMP:.7e} 0", f"{time:.7e} {peak:.5e}",
                           f"{time + KICK_RAMP:.7e} 0"]
        lines.append(f"ikick{node} 0 {node} pwl({' '.join(points)})\n")
    return "".join(lines)


def isf_deck(setup, code, sources, kicks, frequency, temperature=None, windows=Windows()):
    _, vi, vp = sources
    stop = kicks[-1][0] + (windows.kick_spacing + 2) / frequency
    step = windows.kick_step
    return (setup.preamble("Oscillator kicks for the impulse sensitivity", temperature)
            + oscillator.circuit(setup, code, vi, vp) + kick_sources(kicks) + start_pulse()
            + TRANSIENT_OPTIONS + ".control\nset num_threads=1\n"
            + f"tran {step:g} {stop:.4e} 0 {step:g}\n"
            + "wrdata isf.dat v(outp) v(outn) v(tail) v(vi) v(vp) i(vtank)\n.endc\n.end\n")


def delivered_charge(time, kicks):
    """Each kick's charge as the transient took it, over the charge asked for.

    A source's current is linear between the accepted timepoints, so a kick
    whose corners the transient steps over delivers the wrong charge. On a
    126 ns run at 4 ps ngspice kept timepoints 2 ps either side of some
    peaks and none on them, and those kicks gave no shift at all.
    """
    time = np.asarray(time, dtype=float)
    ratios = []
    for start, _, _ in kicks:
        first = np.searchsorted(time, start - KICK_RAMP, side="right") - 1
        last = np.searchsorted(time, start + KICK_RAMP, side="left")
        if first < 0 or last >= time.size:
            raise NoiseError(f"the transient does not cover the kick at {start * 1e9:.4f} ns")
        points = time[first:last + 1]
        current = np.interp(points, [start - KICK_RAMP, start, start + KICK_RAMP], [0.0, 1.0, 0.0])
        ratios.append(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(points)) / KICK_RAMP)
    return np.array(ratios)


def labelled_crossings(time, difference):
    """Zero crossings of the differential wave, both edges, with +1 on rising and -1 on falling."""
    rising = crossings(time, difference, 0.0, "rise")
    falling = crossings(time, difference, 0.0, "fall")
    times = np.concatenate((rising, falling))
    labels = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    order = np.argsort(times)
    return times[order], labels[order]


def kick_shifts(times, labels, kick_times, recovery=RECOVERY, blank=KICK_BLANK, order=BASELINE_ORDER):
    """Each kick's eventual delay of the zero crossings, in s.

    The crossings are fitted at once: a slow polynomial baseline, an offset
    between rising and falling crossings, and for each kick a step with
    exponential tails of the RECOVERY time constants. Crossings within BLANK
    after a kick are left out. The delay is the step plus its tails.
    """
    times = np.asarray(times, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if times.size < 4 * kick_times.size or np.any(np.diff(times) <= 0):
        raise NoiseError(f"{times.size} zero crossings cannot carry {kick_times.size} kicks")
    if kick_times[0] <= times[0] or kick_times[-1] >= times[-1]:
        raise NoiseError("the crossings do not cover every kick")
    index = np.arange(times.size)
    scaled = 2 * index / index[-1] - 1
    columns = [scaled**power for power in range(order + 1)] + [0.5 * np.asarray(labels, dtype=float)]
    keep = np.ones(times.size, dtype=bool)
    for kick in kick_times:
        after = times - kick
        past = after > 0
        keep &= ~(past & (after < blank))
        columns.append(past.astype(float))
        columns += [past * (1 - np.exp(-np.clip(after, 0, None) / tau)) for tau in recovery]
    matrix = np.column_stack(columns)[keep]
    if matrix.shape[0] <= matrix.shape[1]:
        raise NoiseError("too few crossings between the kicks for the fit")
    solution, *_ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    parts = solution[order + 2:].reshape(kick_times.size, 1 + len(recovery))
    residual = times[keep] - matrix @ solution
    return parts.sum(axis=1), float(np.sqrt(np.mean(residual**2)))


def kick_phases(times, labels, kick_times):
    """Each kick's phase in rad after the last rising crossing before it."""
    rising = times[labels > 0]
    period = np.median(np.diff(rising))
    before = np.searchsorted(rising, kick_times) - 1
    if np.any(before < 0):
        raise NoiseError("a kick comes before the first rising crossing")
    return 2 * np.pi * ((kick_times - rising[before]) / period % 1.0)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series: [c0, a1, b1, a2, b2, ...] of c0 + sum a_n cos + b_n sin."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * harmonics + 2:
        raise NoiseError(f"{phases.size} samples cannot carry {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("an ISF sample is not a number")
    matrix = fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    return fourier_matrix(phases, (len(coefficients) - 1) // 2) @ np.asarray(coefficients)


def isf_rms(coefficients):
    coefficients = np.asarray(coefficients, dtype=float)
    return float(np.sqrt(coefficients[0]**2 + 0.5 * np.sum(coefficients[1:]**2)))


def isf_dc(coefficients):
    return float(coefficients[0])


def impulse_sensitivity(setup, code, sources, frequency, name="isf", temperature=None, windows=Windows()):
    """ISF of each kicked node in rad/C as Fourier coefficients, with the run's waveform.

    Returns (isf, run) where run holds the frequency, the tank current, the
    waveform of one settled cycle before the first kick and the fit residual.
    """
    kicks = kick_schedule(frequency, start=windows.kick_start, spacing=windows.kick_spacing)
    deck = isf_deck(setup, code, sources, kicks, frequency, temperature, windows).replace("isf.dat", f"{name}.dat")
    spice.run(setup, name, deck)
    return analyse_kicks(setup.dir / f"{name}.dat", kicks)


def analyse_kicks(path, kicks):
    time, (outp, outn, tail, vi, vp, tank) = spice.read_wrdata(path, 6)
    delivered = delivered_charge(time, kicks)
    if np.any(np.abs(delivered - 1) > DELIVERED):
        worst = int(np.argmax(np.abs(delivered - 1)))
        raise NoiseError(f"{path}: {np.sum(np.abs(delivered - 1) > DELIVERED)} of {len(kicks)} kicks were "
                         f"taken wrongly by the transient, the worst at {kicks[worst][0] * 1e9:.4f} ns "
                         f"with {delivered[worst]:.2f} of its charge")
    times, labels = labelled_crossings(time, outp - outn)
    window = times > FIT_START
    times, labels = times[window], labels[window]
    kick_times = np.array([kick[0] for kick in kicks])
    charges = np.array([kick[2] for kick in kicks])
    shifts, residual = kick_shifts(times, labels, kick_times)
    if residual > FIT_RESIDUAL * np.sqrt(np.mean(shifts**2)):
        raise NoiseError(f"{path}: the kick fit leaves {residual * 1e15:.1f} fs rms against "
                         f"{np.sqrt(np.mean(shifts**2)) * 1e15:.1f} fs of shift")
    phases = kick_phases(times, labels, kick_times)

    rising = times[labels > 0]
    settled = rising[rising < kick_times[0] - KICK_RAMP]
    if settled.size < 4:
        raise NoiseError(f"{path}: fewer than four settled cycles before the first kick")
    period = float(np.mean(np.diff(settled[-4:])))
    # A positive charge that advances the phase brings the crossings earlier
    sensitivity = -2 * np.pi * shifts / (period * charges)
    isf = {}
    for node in KICK_NODES:
        mine = np.array([kick[1] == node for kick in kicks])
        isf[node] = fourier_fit(phases[mine], sensitivity[mine], min(HARMONICS, (mine.sum() - 2) // 2))

    start, stop = settled[-2], settled[-1]
    inside = (time >= start - 5e-12) & (time <= stop + 5e-12)
    cycle_waves = {"time": time[inside] - start, "outp": outp[inside], "outn": outn[inside],
                   "tail": tail[inside]}
    early = (time > FIT_START) & (time < kick_times[0] - KICK_RAMP)
    run = {"frequency": 1 / period, "period": period, "cycle": cycle_waves,
           "vi": float(np.mean(vi[early])), "vp": float(np.mean(vp[early])),
           "tank_current": float(-np.mean(tank[early])), "residual_s": residual,
           "samples": {"phase": phases, "isf": sensitivity,
                       "node": [kick[1] for kick in kicks]}}
    return isf, run


def bias_points(cycle, period, count=BIAS_POINTS):
    """Phases (rad) and the held node voltages at COUNT points spread over one cycle."""
    phases = 2 * np.pi * np.arange(count) / count
    times = phases / (2 * np.pi) * period
    if cycle["time"][0] > times[0] or cycle["time"][-1] < times[-1]:
        raise NoiseError("the stored cycle does not span the bias points")
    return phases, {node: np.interp(times, cycle["time"], cycle[node]) for node in ("outp", "outn", "tail")}


# TAIL CURRENT SENSITIVITY

TAIL_STEP = 160e-6              # about 5 % of the tail current, into the tail node
TAIL_SWING = 10e-12             # edge of the step from added to taken current


def tail_windows(windows=Windows()):
    """Read windows (start, stop) in s with current added, then taken.

    The current swings at the end of the first window, and the second window
    waits half the start-up time for the tail node and the amplitude.
    """
    swing = windows.tail_settle + windows.tail_read
    second = swing + TAIL_SWING + windows.tail_settle / 2
    return (windows.tail_settle, swing), (second, second + windows.tail_read)


# The held runs pin outp and outn, which the coil ties to vosc through about
# 1.3 Ohm, so the regulator's loop would rail there; vosc is held at its set
# point in them and in the tail step, as the regulator holds it (design review Q5).
HELD_SUPPLY = "ideal"


def tail_step_deck(setup, code, sources, temperature=None, windows=Windows()):
    _, vi, vp = sources
    (_, swing), (_, stop) = tail_windows(windows)
    return (setup.preamble("Oscillator with current added, then taken, at the tail node", temperature)
            + oscillator.circuit(setup, code, vi, vp, HELD_SUPPLY)
            + f"istep 0 tail pwl(0 {TAIL_STEP:.5e} {swing:.5e} {TAIL_STEP:.5e} "
            + f"{swing + TAIL_SWING:.5e} {-TAIL_STEP:.5e})\n" + start_pulse()
            + TRANSIENT_OPTIONS + ".control\nset num_threads=1\n"
            + f"tran {windows.tail_step:g} {stop:.5e} 0 {windows.tail_step:g}\n"
            + "wrdata tail_step.dat v(outp) v(outn)\n.endc\n.end\n")


def window_frequency(rising, start, stop):
    """Mean frequency in Hz of the rising crossings between START and STOP."""
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 8:
        raise NoiseError(f"{inside.size} rising crossings from {start * 1e9:g} to {stop * 1e9:g} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def tail_slope(setup, code, sources, name="tail_step", temperature=None, windows=Windows()):
    """df/dI of the pair's current in Hz/A, from one run with current added and then taken at the tail node.

    Current pushed into the tail node is current the pair no longer carries.
    """
    deck = tail_step_deck(setup, code, sources, temperature, windows).replace("tail_step.dat", f"{name}.dat")
    spice.run(setup, name, deck)
    time, (outp, outn) = spice.read_wrdata(setup.dir / f"{name}.dat", 2)
    rising = crossings(time, outp - outn, 0.0, "rise")
    added, taken = tail_windows(windows)
    low, high = window_frequency(rising, *added), window_frequency(rising, *taken)
    return (high - low) / (2 * TAIL_STEP)


# NOISE ANALYSES

SWEEP = (1e4, 1e10)
HELD = ("outp", "outn", "tail")


class Spectra:
    """Noise densities from an ASCII rawfile of one ngspice noise analysis.

    Every generator's output density is kept in V/sqrt(Hz), keyed by its name
    with the onoise prefix taken off. The device totals are dropped, so the
    generators sum to the whole.
    """

    def __init__(self, path, allow_failed=False):
        self.path = path
        names, values = read_raw(path)
        if names[0] != "frequency":
            raise NoiseError(f"{path}: the first vector is {names[0]!r}, not frequency")
        self.frequency = values[:, 0]
        if np.any(self.frequency <= 0) or np.any(np.diff(self.frequency) <= 0):
            raise NoiseError(f"{path}: frequencies must be positive and rising")
        self.total = None
        self.generators = {}
        self.groups = {}
        devices = set()
        for index, name in enumerate(names):
            if name == "onoise_spectrum":
                self.total = values[:, index]
            elif name.startswith("onoise.") or name.startswith("onoise_"):
                self.generators[name[7:]] = values[:, index]
        for name in self.generators:
            for cut, character in enumerate(name):
                if character in "._" and name[:cut] in self.generators:
                    devices.add(name[:cut])
        for name in devices:
            del self.generators[name]
        if self.total is None or not self.generators:
            raise NoiseError(f"{path}: no onoise_spectrum or no generator in the file")
        self.failed = sorted(name for name, value in self.generators.items() if not np.all(np.isfinite(value)))
        if self.failed and not allow_failed:
            raise NoiseError(f"{path}: no number for {', '.join(self.failed)}")
        for name in self.failed:
            del self.generators[name]
        summed = np.sqrt(sum(value**2 for value in self.generators.values()))
        if not self.failed and np.any(np.abs(summed - self.total) > 1e-3 * self.total + 1e-30):
            raise NoiseError(f"{path}: the generators do not add up to the total")
        if not np.all(np.isfinite(summed)):
            raise NoiseError(f"{path}: the generators' sum is not a number")

    def density(self, name, frequency):
        """Density of generator NAME at FREQUENCY, log-log interpolated."""
        return log_interp(frequency, self.frequency, self.generators[name])


def log_interp(frequency, grid, values):
    frequency = np.asarray(frequency, dtype=float)
    if np.min(frequency) < grid[0] * (1 - 1e-9) or np.max(frequency) > grid[-1] * (1 + 1e-9):
        raise NoiseError(f"asked for {np.min(frequency):g} to {np.max(frequency):g} Hz, "
                         f"the analysis covers {grid[0]:g} to {grid[-1]:g} Hz")
    floor = 1e-40
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.maximum(values, floor))))


def read_raw(path):
    """Names and a (points, vectors) array of real values from an ASCII rawfile."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise NoiseError(f"missing noise output {path}") from exc
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].split()
        names = [lines[names_at + index].split()[1] for index in range(count)]
        tokens = " ".join(lines[values_at:]).split()
    except (StopIteration, ValueError, IndexError) as exc:
        raise NoiseError(f"{path}: not an ASCII rawfile") from exc
    if "real" not in flags:
        raise NoiseError(f"{path}: expected real vectors, found flags {flags}")
    if count < 2 or points < 2 or len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as exc:
        raise NoiseError(f"{path}: a value is not a number") from exc
    # A generator may come out as nan, which Spectra deals with; the axis may not
    if not np.all(np.isfinite(table[:, :2])) or np.any(table[:, 0] != np.arange(points)):
        raise NoiseError(f"{path}: a frequency is not finite or the points are out of order")
    return names, table[:, 1:]


def sweep(decade=Windows.sweep_decade):
    return f"dec {decade} {SWEEP[0]:g} {SWEEP[1]:g}"


def held_deck(setup, code, sources, points, temperature=None, decade=Windows.sweep_decade):
    """The oscillator with its tank, tail and control nodes held, one noise run a point and node.

    Each held node's current is read through a noiseless 1 V/A sense.
    """
    _, vi, vp = sources
    vi_level, vp_level = points["vi"], points["vp"]
    lines = [setup.preamble("Device noise at the cycle's bias points", temperature),
             oscillator.circuit(setup, code, vi, vp, HELD_SUPPLY),
             f"vholdvi vi 0 dc {vi_level:.5f}\n", f"vholdvp vp 0 dc {vp_level:.5f}\n"]
    for node in HELD:
        lines += [f"vhold{node} {node} 0 dc {points[node][0]:.5f}\n",
                  f"hsense{node} sense{node} 0 vhold{node} 1\n"]
    lines += ["* the noise analysis's input, apart from the circuit\n",
              "vnoisein noisein 0 dc 0 ac 1\n", "rnoisein noisein 0 1k\n",
              ".control\n", "set num_threads=1\n", "set filetype=ascii\n"]
    for index in range(len(points["outp"])):
        for node in HELD:
            lines.append(f"alter vhold{node} dc = {points[node][index]:.5f}\n")
        for node in HELD:
            lines += [f"noise v(sense{node}) vnoisein {sweep(decade)} 1\n", "setplot noise1\n",
                      f"write held_{index}_{node}.raw\n", "destroy all\n"]
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def held_spectra(setup, code, sources, points, name="held", temperature=None, decade=Windows.sweep_decade):
    """Spectra of each held node's current, a list over the bias points of {node: Spectra}."""
    deck = held_deck(setup, code, sources, points, temperature, decade).replace("write held_", f"write {name}_")
    spice.run(setup, name, deck)
    held = [{node: Spectra(setup.dir / f"{name}_{index}_{node}.raw", allow_failed=True) for node in HELD}
            for index in range(len(points["outp"]))]
    spectra = [point[node] for point in held for node in HELD]
    if any(spectrum.failed for spectrum in spectra):
        warmed(setup, code, sources, points, spectra, f"{name}_warm", temperature, decade)
    add_poly_bodies(setup, spectra, deck, f"{name}_bodies", temperature)
    groups = tank_groups(spectra[0].generators, deck, setup.netlist.read_text())
    for spectrum in spectra:
        spectrum.groups = groups
    return held


WARMER = 10.0                   # C


def warmed(setup, code, sources, points, spectra, name, temperature=None, decade=Windows.sweep_decade):
    """Fill the generators that gave no number from the same analyses WARMER degrees up.

    At -40 C ngspice returned nan for the channel noise of the schematic
    tank's closed bank switches in the held deck, and 10 C higher it did not. The warmer
    density is scaled back by the square root of the absolute temperatures,
    as for thermal noise.
    """
    cold = setup.temp if temperature is None else temperature
    deck = held_deck(setup, code, sources, points, cold + WARMER, decade).replace("write held_", f"write {name}_")
    spice.run(setup, name, deck)
    scale = np.sqrt((cold + KELVIN) / (cold + WARMER + KELVIN))
    for index, spectrum in enumerate(spectra):
        point, node = divmod(index, len(HELD))
        warm = Spectra(setup.dir / f"{name}_{point}_{HELD[node]}.raw")
        for generator in spectrum.failed:
            if generator not in warm.generators:
                raise NoiseError(f"{name}: {generator} is missing {WARMER:g} C up as well")
            spectrum.generators[generator] = warm.generators[generator] * scale


# REGULATOR
# vosc's noise reaches the phase through df/dvosc. vi rides on Cint and vp on
# lf_prop's divider, which both hang from vosc, so the step moves vi with vosc
# and vp by the divider's ratio, as below R Cp's pole.

VOSC_STEP = 0.02        # V


def vosc_sensitivity(setup, code, vi, vp, name="vosc_step", temperature=None):
    """df/dvosc in Hz/V on CODE about VI and VP, vosc held by a source either side of its set point."""
    hertz = []
    for tag, sign in (("down", -1), ("up", 1)):
        step = sign * VOSC_STEP
        point = (code, vi + step, vp + step * setup.vp_rest / setup.vosc)
        hertz.append(oscillator.survey(setup, [point], f"{name}_{tag}", temperature, supply=setup.vosc + step)[0, 0])
    return (hertz[1] - hertz[0]) / (2 * VOSC_STEP)


def regulator_deck(setup, load, temperature=None, decade=Windows.sweep_decade):
    """The regulator on the bias cell with the oscillator's DC current as its load.

    The held runs pin the tank, so vosc's own noise and the regulator's output
    impedance are taken here, on a current load of LOAD (A).
    """
    return (setup.preamble("Regulator noise and output impedance", temperature)
            + f"vdd vdd 0 {setup.vdd}\n" + oscillator.bias() + oscillator.driver("en", 1, setup.vdd)
            + "xtailload ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1 nf=1\n"
            + "xdivload ib_div1 ib_div1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1\n"
            + "xldo vdd 0 en ib_ldo vref vosc ldo\n"
            + f"iload vosc 0 dc {load:.5e}\n"
            + "iprobe 0 vosc dc 0 ac 1\n"
            + "* the noise analysis's input, apart from the circuit\n"
            + "vnoisein noisein 0 dc 0 ac 1\nrnoisein noisein 0 1k\n"
            + ".control\nset num_threads=1\nset filetype=ascii\n"
            + f"ac dec {decade} {BAND[0]:g} {BAND[1]:g}\n"
            + "wrdata regulator_zout.dat v(vosc)\ndestroy all\n"
            + "alter @iprobe[acmag] = 0\n"
            + f"noise v(vosc) vnoisein dec {decade} {BAND[0]:g} {BAND[1]:g} 1\n"
            + "setplot noise1\nwrite regulator_noise.raw\n.endc\n.end\n")


def regulator_noise(setup, load, name="regulator", temperature=None, decade=Windows.sweep_decade):
    """vosc's noise density (Spectra) and the regulator's output impedance (frequency, Ohm) at LOAD (A)."""
    deck = regulator_deck(setup, load, temperature, decade)
    deck = deck.replace("regulator_zout.dat", f"{name}_zout.dat").replace("regulator_noise.raw", f"{name}_noise.raw")
    spice.run(setup, name, deck)
    try:
        frequency, (impedance,) = ldo.read_complex(setup.dir / f"{name}_zout.dat", 1)
    except ldo.LoopError as error:
        raise NoiseError(str(error)) from error
    return Spectra(setup.dir / f"{name}_noise.raw"), (frequency, np.abs(impedance))


# PUMPS AND FILTERS

PUMP_LOADS = ("ib_tail", "ib_div1", "ib_div2", "ib_c2c1", "ib_c2c2", "ib_det", "ib_mon")


def pump_deck(setup, vp, vi, temperature=None, decade=Windows.pump_decade):
    """Bias cell, both pumps with up and dn asserted, and both filters, vp and vi held.

    Both switches of a pump conduct together for the reset pulse of a locked
    cycle, so that state carries the pumps' noise into the filters.
    """
    vdd = setup.vdd
    ports = " ".join(oscillator.BIAS_PORTS)
    loads = "".join(f"xload{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 "
                    "ad=1.16 as=1.16 pd=8.58 ps=8.58\n" for net in PUMP_LOADS)
    lines = [setup.preamble("Pump and filter noise at lock", temperature), f"vdd vdd 0 {vdd}\n",
             f"xbias vdd 0 vdd {ports} bias\n", loads,
             "xcpp vdd 0 up upb dn dnb vp ib_cpp vdd cp\n",
             "xcpi vdd 0 up upb dn dnb vi ib_cpi vdd cp\n",
             f"vvosc vosc 0 {setup.vosc}\n", "xlfp vosc 0 vp lf_prop\n", "xlfi vosc 0 vi preset lf_int\n",
             oscillator.driver("up", 1, vdd), oscillator.driver("upb", 0, vdd),
             oscillator.driver("dn", 1, vdd), oscillator.driver("dnb", 0, vdd),
             oscillator.driver("preset", 0, vdd),
             f"vholdvp vp 0 dc {vp:.5f}\n", "hsensevp sensevp 0 vholdvp 1\n",
             f"vholdvi vi 0 dc {vi:.5f}\n", "hsensevi sensevi 0 vholdvi 1\n",
             "* the noise analysis's input, apart from the circuit\n",
             "vnoisein noisein 0 dc 0 ac 1\n", "rnoisein noisein 0 1k\n",
             ".control\n", "set num_threads=1\n", "set filetype=ascii\n"]
    for node in ("vp", "vi"):
        lines += [f"noise v(sense{node}) vnoisein {sweep(decade)} 1\n", "setplot noise1\n",
                  f"write pumps_{node}.raw\n", "destroy all\n"]
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def pump_spectra(setup, vp, vi, name="pump_noise", temperature=None, decade=Windows.pump_decade):
    deck = pump_deck(setup, vp, vi, temperature, decade).replace("write pumps_", f"write {name}_")
    spice.run(setup, name, deck)
    spectra = {node: Spectra(setup.dir / f"{name}_{node}.raw", allow_failed=True) for node in ("vp", "vi")}
    # ngspice gave no number at fast and -40 C for the channel noise of the
    # pumps' driver stacks, whose gates are static in this state, so they carry
    # no current and add no noise. Any other generator without a number fails.
    for node, spectrum in spectra.items():
        other = [generator for generator in spectrum.failed if not STATIC_DRIVER.search(generator)]
        if other:
            raise NoiseError(f"{name}: no number for {', '.join(other)} into {node}")
    add_poly_bodies(setup, list(spectra.values()), deck, f"{name}_bodies", temperature)
    return spectra


STATIC_DRIVER = re.compile(r"^m\.xcp[pi]\.xmn(and|or)_[a-z]+_[pn][ab]\.\S*\.id$")


# SOURCES

GROUPS = (("pair", r"^m\.xtank\.xpair"),
          ("bank", r"^m\.xtank\.x(switch|down|hold)|^r\.xtank\.xmid|^m\.xbank\."),
          ("varactors", r"^m\.xtank\.xvar"), ("coil", r"xcoil|rspine"),
          ("tail", r"xtail\.|^m\.xload"), ("bias", r"xbias\."),
          ("pump_p", r"xcpp\."), ("pump_i", r"xcpi\."),
          ("filter_r", r"xlfp\."), ("filter_int", r"xlfi\."))


# The tail and the bias cell behind it, by source. The tail device's own
# generators are split by kind, as flicker or thermal noise. The loads on the
# bias cell's other outputs count with the bias cell.
TAIL_SOURCES = (("tail_reference", r"^m\.xtail\.xref\."), ("tail_filter", r"^r\.xtail\.xfilter\."),
                ("tail_switches", r"^[mr]\.xtail\.x(?!tail\.)"), ("tail_bias", r"xbias\.|^m\.xload"))
TAIL_ROWS = ("tail_flicker", "tail_thermal", "tail_filter", "tail_reference", "tail_switches", "tail_bias")


def tail_source(generator):
    """The tail row of a generator of the tail or the bias cell in the oscillator's deck."""
    if re.search(r"^m\.xtail\.xtail\.", generator):
        return "tail_flicker" if is_flicker(generator) else "tail_thermal"
    for source, pattern in TAIL_SOURCES:
        if re.search(pattern, generator):
            return source
    raise NoiseError(f"{generator} is in no tail source")


def group_of(generator):
    """The source a generator belongs to, or "other" (drivers, divider load, bench parts)."""
    for group, pattern in GROUPS:
        if re.search(pattern, generator):
            return group
    return "other"


def tank_groups(generators, deck, netlist):
    """Source of each generator inside the tank, from the device's connections.

    An extracted tank names its devices by number, so the pair, the
    varactors and the bank are told apart by their nets: a PMOS with its gate
    on vi or vp is a varactor, an NMOS from outp or outn to tail is the pair,
    and everything else in the tank is the bank.
    """
    bodies = subcircuits(netlist)
    scope = joined_lines(deck)
    kind, _ = instance(scope, "xtank")
    if kind not in bodies:
        raise NoiseError(f"the tank instance is a {kind}, not a subcircuit of the netlist")
    groups = {}
    for generator in generators:
        match = re.match(r"^[a-z]\.xtank\.([^.]+)\.", generator)
        if not match:
            continue
        words = connections(bodies[kind], match.group(1))
        nets, model = set(words[:-1]), words[-1]
        if "pfet" in model and nets & {"vi", "vp"}:
            groups[generator] = "varactors"
        elif "nfet" in model and "tail" in nets and nets & {"outp", "outn"}:
            groups[generator] = "pair"
        else:
            groups[generator] = "bank"
    return groups


def connections(lines, name):
    """Nets and model of instance NAME among LINES, in lower case."""
    for line in lines:
        words = line.lower().split()
        if words[0] == name.lower():
            return [word for word in words[1:] if "=" not in word]
    raise NoiseError(f"no instance {name} in the tank")


def is_flicker(generator):
    return "1overf" in generator


def frequency_grid(band=BAND, points=GRID_POINTS):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def oscillator_phase_noise(isf, phases, held, frequency, offsets, tail_slope_hz):
    """Open-loop phase noise S_phi (rad^2/Hz, one-sided) of the oscillator by source, at OFFSETS.

    A generator's effective ISF at a bias point is the sum over the held nodes
    of each node's ISF times the current it sends there, the largest share
    counted as leaving and the rest as returning. White noise acts through the
    effective ISF's rms at the carrier, flicker noise through its DC term at
    the offset. The tail and the bias cell behind it reach the phase at low
    frequency through df/dI (TAIL_SLOPE_HZ, Hz/A) on the tail node's current,
    so only the AC part of their ISF is taken at the carrier.
    """
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    gains = np.array([fourier_value(isf[node], phases) for node in HELD]).T        # point, node
    tail = HELD.index("tail")
    white, flicker, baseband = {}, {}, {}
    first = held[0][HELD[0]]
    for name in sorted(first.generators):
        group = first.groups.get(name) or group_of(name)
        group = tail_source(name) if group in ("tail", "bias") else group
        carrier = np.array([[point[node].density(name, frequency) for node in HELD] for point in held])
        low = np.array([[point[node].density(name, offsets) for node in HELD] for point in held])
        signs = node_signs(np.concatenate((carrier[:, :, None], low), axis=2).swapaxes(1, 2))
        effective = np.sum(signs * carrier * gains, axis=1)
        if group in TAIL_ROWS:
            white[group] = white.get(group, 0.0) + max(np.mean(effective**2) - np.mean(effective)**2, 0.0)
            baseband[group] = baseband.get(group, 0.0) + np.mean(low[:, tail, :]**2, axis=0)
        elif is_flicker(name):
            dc = np.mean(np.sum(signs[:, None] * low * gains[:, :, None], axis=1), axis=0)
            flicker[group] = flicker.get(group, 0.0) + dc**2
        else:
            white[group] = white.get(group, 0.0) + np.mean(effective**2)
    omega = 2 * np.pi * offsets
    spectra = {}
    for group in sorted(set(white) | set(flicker) | set(baseband)):
        phase = (white.get(group, 0.0) + flicker.get(group, 0.0)) / omega**2
        phase = phase + (tail_slope_hz / offsets)**2 * baseband.get(group, 0.0)
        spectra[group] = np.asarray(phase, dtype=float) * np.ones_like(offsets)
    return spectra


def node_signs(shares):
    """+1 on the first held node that a generator reaches, -1 on the others.

    SHARES has the nodes on its last axis. The direction is fixed once for
    the generator, because a device between two held nodes sends them equal
    currents and the larger one would change with rounding.
    """
    shares = np.asarray(shares, dtype=float)
    peak = shares.reshape(-1, shares.shape[-1]).max(axis=0)
    if not peak.max() > 0:
        return np.ones(shares.shape[-1])
    signs = -np.ones(shares.shape[-1])
    signs[int(np.argmax(peak > 1e-3 * peak.max()))] = 1.0
    return signs


def pump_currents(spectra, duty, offsets, resistor=None):
    """Current noise S_i (A^2/Hz) into vp and vi by source, each pump's share scaled to its duty.

    A pump conducts for DUTY of the cycle: its white noise averages to DUTY
    times its density and its flicker, slow against the cycle, to DUTY^2. The
    bias cell reaches the filters through the pumps, so it is gated alike.
    The filters' own noise is always there. RESISTOR, as (ohm, C), puts the
    thermal noise of lf_prop's resistance in place of its generators.
    """
    offsets = np.asarray(offsets, dtype=float)
    currents = {}
    if resistor is not None:
        ohm, temperature = resistor
        currents[("vp", "filter_r")] = 4 * BOLTZMANN * (temperature + KELVIN) / ohm * np.ones_like(offsets)
    for node, spectrum in spectra.items():
        for name in spectrum.generators:
            group = group_of(name)
            if resistor is not None and group == "filter_r":
                continue
            density = spectrum.density(name, offsets)**2
            if group in ("pump_p", "pump_i", "bias"):
                density = density * (duty**2 if is_flicker(name) else duty)
            key = (node, group)
            currents[key] = currents.get(key, 0.0) + density
    return currents


# LOOP SHAPING

def loop_shapes(loop, offsets, carrier):
    """Transfers to the output's timing, each as |.|^2 at OFFSETS.

    "input": reference-side timing (s/s); "oscillator": oscillator phase in
    rad to output timing in s; "vp" and "vi": current into each filter node
    (s/A).
    """
    f = np.asarray(offsets, dtype=float)
    s = 2j * np.pi * f
    transfer = linear.closed_loop(f, loop, sampled=True)
    sensitivity = 1 / (1 + linear.discrete_open_loop(np.exp(s * loop.period), loop))
    proportional = loop.r / (1 + s * loop.tau)
    return {"input": np.abs(transfer)**2,
            "oscillator": np.abs(1 - transfer)**2 / (2 * np.pi * carrier)**2,
            "vp": np.abs(loop.kp * proportional / (s * carrier) * sensitivity)**2,
            "vi": np.abs(loop.ki / (s * loop.cint) / (s * carrier) * sensitivity)**2}


def reference_timing(reference, floor_dbc=REFERENCE_FLOOR_DBC):
    """The reference's timing noise density in s^2/Hz from its phase-noise floor in dBc/Hz."""
    return 2 * 10**(floor_dbc / 10) / (2 * np.pi * reference)**2


def edge_timing(sigma, reference):
    """One-sided density (s^2/Hz) of independent edge errors of rms SIGMA, one a reference cycle."""
    return 2 * sigma**2 / reference


def integrated(frequencies, density):
    """rms of a one-sided DENSITY over FREQUENCIES by the trapezoid rule."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.broadcast_to(np.asarray(density, dtype=float), frequencies.shape)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("the frequencies must rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a density is negative or not a number")
    return float(np.sqrt(np.trapezoid(density, frequencies)))


def phase_noise_dbc(timing_density, carrier):
    """L(f) in dBc/Hz of a timing density in s^2/Hz at CARRIER."""
    return 10 * np.log10(0.5 * np.asarray(timing_density) * (2 * np.pi * carrier)**2)


# DIVIDER AND PFD EDGES

# Node capacitance assumed for each switching node's kT/C, with an excess factor of 2 for device and load
CML_NODE = 50e-15
CMOS_NODE = 10e-15
EXCESS = 2.0
PFD_EDGES = 2


def chain_edges(time, wave, vdd):
    """Slew rates (V/s) at the switching point of each stage of the divider chain's run.

    WAVE holds the chain run's nodes. CML stages are read on their
    differential output at zero, CMOS stages at half the supply. The later
    half of the run is used, once the dividers have settled.
    """
    later = time >= 0.5 * (time[0] + time[-1])
    stages = [("div1", wave["ip1"] - wave["in1"], 0.0, "cml"),
              ("div2", wave["qp2"] - wave["qn2"], 0.0, "cml"),
              ("cml2cmos", wave["clk"], vdd / 2, "cmos"),
              ("tspc_a", wave["xdiv8.qa"], vdd / 2, "cmos"),
              ("tspc_b", wave["xdiv8.qb"], vdd / 2, "cmos"),
              ("fb", wave["fb"], vdd / 2, "cmos")]
    slews = []
    for name, value, level, kind in stages:
        edges = crossings(time[later], value[later], level, "rise")
        if edges.size < 1:
            raise NoiseError(f"the chain run has no rising edge of {name} in its later half")
        slope = np.gradient(value, time)
        slews.append((name, kind, float(np.median(np.interp(edges, time, slope)))))
    return slews


def chain_jitter(slews, temperature):
    """rms timing error (s) a reference cycle of the chain and the PFD, from kT/C over the slew."""
    thermal = BOLTZMANN * (temperature + KELVIN) * EXCESS
    total = 0.0
    for name, kind, slew in slews:
        if not (np.isfinite(slew) and slew > 0):
            raise NoiseError(f"stage {name}: slew {slew} V/s")
        if kind == "cml":
            # both outputs carry their own noise, so the difference has twice one side's
            total += 2 * thermal / CML_NODE / slew**2
        else:
            total += thermal / CMOS_NODE / slew**2
    total += PFD_EDGES * thermal / CMOS_NODE / slews[-1][2]**2
    return float(np.sqrt(total))


# BUDGET

OSCILLATOR_ROWS = ("pair",) + TAIL_ROWS + ("bank", "varactors", "coil", "regulator", "other")
LOOP_ROWS = {"pump_p": ("vp", "pump_p"), "pump_i": ("vi", "pump_i"), "bias": None,
             "filter_r": ("vp", "filter_r"), "filter_int": ("vi", "filter_int")}
ROWS = tuple(f"oscillator_{row}" if row == "other" else row for row in OSCILLATOR_ROWS) \
    + tuple(LOOP_ROWS) + ("loop_other", "reference", "dividers_pfd")


def closed_loop(oscillator_spectra, currents, loop, carrier, chain_sigma, offsets,
                floor_dbc=REFERENCE_FLOOR_DBC):
    """Output timing density (s^2/Hz) of every row of the budget at OFFSETS."""
    shapes = loop_shapes(loop, offsets, carrier)
    reference = 1 / loop.period
    rows = {}
    for row in OSCILLATOR_ROWS:
        name = "oscillator_other" if row == "other" else row
        rows[name] = oscillator_spectra.get(row, 0.0) * shapes["oscillator"] * np.ones_like(offsets)
    claimed = set()
    for row, key in LOOP_ROWS.items():
        keys = [k for k in currents if k[1] == "bias"] if key is None else [key]
        rows[row] = sum((currents[k] * shapes[k[0]] for k in keys if k in currents),
                        np.zeros_like(offsets))
        claimed.update(keys)
    rows["loop_other"] = sum((value * shapes[key[0]] for key, value in currents.items()
                              if key not in claimed), np.zeros_like(offsets))
    rows["reference"] = reference_timing(reference, floor_dbc) * shapes["input"]
    rows["dividers_pfd"] = edge_timing(chain_sigma, reference) * shapes["input"]
    return rows


def estimate(setup, tables, point, temperature, workers=1, windows=Windows(), runs=None):
    """The noise budget at one locked operating point of the model.

    POINT holds the search's code and the settled vi and vp at the reference
    of its loop. Returns the figures, the rows' output densities on the
    integration grid and the oscillator's open-loop phase noise there.
    RUNS keeps each ngspice run by its windows, so calls that share it run
    only what their windows change.
    """
    code, vi, vp = point["code"], point["vi"], point["vp"]
    reference = point["loop"].reference
    loop = model.linear_loop(tables, code, vi, temperature, reference)
    carrier = model.RATIO * reference
    at = None if temperature == setup.temp else temperature
    scalars = tables.at(temperature)
    duty = scalars["reset_s"] * reference
    chain_sigma = chain_jitter(chain_edges(*read_chain(setup), setup.vdd), temperature)

    runs = {} if runs is None else runs
    kick = (windows.kick_start, windows.kick_spacing, windows.kick_step)
    tail = (windows.tail_settle, windows.tail_read, windows.tail_step)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:

        def once(key, name, function, *arguments):
            if key not in runs:
                tag = f"_{len(runs)}" if any(known[0] == key[0] for known in runs) else ""
                runs[key] = pool.submit(function, setup, *arguments[:-1], f"{name}{tag}", *arguments[-1])
            return runs[key]

        sources = once(("sources",), "noise_sources", source_point, code, vi, vp, (at,)).result()
        kicked = once(("isf",) + kick, "isf", impulse_sensitivity, code, sources, carrier, (at, windows))
        pumped = once(("pumps", windows.pump_decade), "pump_noise", pump_spectra,
                      scalars["v_rest_v"], vi, (at, windows.pump_decade))
        sloped = once(("tail",) + tail, "tail_step", tail_slope, code, sources, (at, windows))
        stepped = once(("vosc",), "vosc_step", vosc_sensitivity, code, vi, vp, (at,))
        isf, run = kicked.result()
        regulated = once(("regulator", windows.sweep_decade), "regulator", regulator_noise, run["tank_current"],
                         (at, windows.sweep_decade))
        phases, levels = bias_points(run["cycle"], run["period"])
        levels.update(vi=run["vi"], vp=run["vp"])
        holding = once(("held", windows.sweep_decade) + kick, "held", held_spectra, code, sources, levels,
                       (at, windows.sweep_decade))
        held, pumps, slope = holding.result(), pumped.result(), sloped.result()
        (vosc_noise, (zout_frequency, zout)), vosc_slope = regulated.result(), stepped.result()

    grid = frequency_grid(points=windows.grid_points)
    spectra = oscillator_phase_noise(isf, phases, held, run["frequency"], grid, slope)
    # vosc's own noise (the regulator and its reference) is added in power. The
    # tail's current noise also reaches vosc through the regulator's output
    # impedance, coherently with its path through df/dI, and the ratio of the
    # two paths, df/dvosc times Zout over df/dI, is kept with the details.
    spectra["regulator"] = (vosc_slope / grid)**2 * log_interp(grid, vosc_noise.frequency, vosc_noise.total)**2
    zout_1mhz = float(np.interp(np.log(1e6), np.log(zout_frequency), zout))
    # The kit's poly resistor body is a behavioural element, which ngspice's
    # noise analysis leaves silent, so lf_prop's resistance is given its thermal
    # noise here from the value the fits measured.
    currents = pump_currents(pumps, duty, grid, (scalars["r_ohm"], temperature))
    rows = closed_loop(spectra, currents, loop, carrier, chain_sigma, grid)
    total = sum(rows.values())
    open_loop = sum(spectra.values())
    power = setup.vdd * run["tank_current"]
    oscillator_1mhz = float(10 * np.log10(0.5 * np.interp(1e6, grid, open_loop)))
    figures = {
        "jitter_ps": integrated(grid, total) * 1e12,
        "pn_1mhz_dbc": float(np.interp(1e6, grid, phase_noise_dbc(total, carrier))),
        "oscillator_pn_1mhz_dbc": oscillator_1mhz,
        "oscillator_fom_db": oscillator_1mhz - 20 * np.log10(run["frequency"] / 1e6)
        + 10 * np.log10(power / 1e-3),
    }
    details = {
        "corner": setup.corner, "temperature_c": temperature, "reference_hz": reference,
        "code": code, "vi_v": vi, "vp_v": vp, "carrier_hz": carrier,
        "oscillator_frequency_hz": run["frequency"], "oscillator_power_w": power,
        "kick_fit_residual_s": run["residual_s"], "duty": duty, "chain_jitter_s": chain_sigma,
        "tail_slope_hz_per_a": slope,
        "vosc_slope_hz_per_v": vosc_slope, "regulator_zout_1mhz_ohm": zout_1mhz,
        "vosc_noise_1mhz_nv": float(log_interp(1e6, vosc_noise.frequency, vosc_noise.total)) * 1e9,
        "zout_over_tail_slope": vosc_slope * zout_1mhz / slope,
        "warmed_generators": sorted({name for point in held for node in HELD for name in point[node].failed}),
        "tail_isf_dc_hz_per_a": isf_dc(isf["tail"]) / (2 * np.pi),
        "isf_rms_rad_per_c": {node: isf_rms(c) for node, c in isf.items()},
        "isf_coefficients": {node: [float(x) for x in c] for node, c in isf.items()},
        "jitter_fs": {row: integrated(grid, value) * 1e15 for row, value in rows.items()},
        "bandwidth_hz": linear.bandwidth(loop, sampled=True),
        "reference_floor_dbc": REFERENCE_FLOOR_DBC,
        "reference_floor_given_at_hz": FLOOR_FREQUENCY,
    }
    return {"figures": figures, "details": details, "grid": grid, "rows": rows,
            "open_loop": open_loop, "carrier": carrier}


def source_point(setup, code, vi, vp, name, temperature=None):
    return oscillator.source_settings(setup, [(code, vi, vp)], name, temperature)[0]


def read_chain(setup):
    """The divider chain run that the fits leave in the run folder: time and {node: wave}."""
    time, columns = spice.read_wrdata(setup.dir / "chain.dat", len(dividers.NODES) + 1)
    return time, dict(zip(dividers.NODES, columns))


def save(result, folder):
    """The rows as phase noise in dBc/Hz against offset, and the figures with their details."""
    grid, carrier = result["grid"], result["carrier"]
    names = list(result["rows"])
    with open(folder / "noise_spectra.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + names + ["total", "oscillator_open_loop"])
        total = sum(result["rows"].values())
        floor = 1e-60
        for index, frequency in enumerate(grid):
            values = [phase_noise_dbc(max(result["rows"][name][index], floor), carrier) for name in names]
            values += [phase_noise_dbc(total[index], carrier),
                       10 * np.log10(0.5 * result["open_loop"][index])]
            writer.writerow([f"{frequency:.6e}"] + [f"{value:.3f}" for value in values])
    (folder / "noise_budget.json").write_text(json.dumps(
        {"figures": result["figures"], "details": result["details"]}, indent=1, default=float) + "\n")


# SILENT POLY BODIES

POLY = "sky130_fd_pr__res_xhigh_po"


def joined_lines(text):
    """Netlist lines with continuations joined and $ comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    bodies, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(line)
    return bodies


def instance(lines, name):
    """Model or subcircuit name and parameters of instance NAME among LINES."""
    for line in lines:
        words = line.lower().split()
        if words[0] == name.lower():
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            return plain[-1], values
    raise NoiseError(f"no instance {name} in its scope")


FIXED_WIDTH = re.compile(rf"^{POLY}_(\d+)p(\d+)$")


def poly_geometry(path, deck, netlist):
    """(w, l) of the xhigh_po resistor at instance PATH, or None for another element.

    The kit's fixed-width xhigh_po cells wrap the scalable one as x0, with the
    width in their name.
    """
    bodies = subcircuits(netlist)
    scope = joined_lines(deck)
    parts = path.split(".")
    for index, part in enumerate(parts[:-1]):
        kind, values = instance(scope, part)
        fixed = FIXED_WIDTH.match(kind)
        if fixed and parts[index + 1:] == ["x0"]:
            return float(f"{fixed.group(1)}.{fixed.group(2)}"), float(values["l"])
        if kind not in bodies:
            if POLY in kind:
                raise NoiseError(f"{path}: {part} is a {kind}, whose resistor cannot be sized")
            return None
        scope = bodies[kind]
    kind, values = instance(scope, parts[-1])
    if kind != POLY:
        return None
    return float(values["w"]), float(values["l"])


def body_ratios(setup, geometries, name="poly_bodies", temperature=None):
    """Body over one head resistance of each xhigh_po geometry, from the kit's own model at the corner."""
    geometries = sorted(set(geometries))
    lines = [setup.preamble("Poly resistor body and heads", temperature)]
    for index, (width, length) in enumerate(geometries):
        lines += [f"xr{index} a{index} 0 0 {POLY} w={width:g} l={length:g}\n",
                  f"vr{index} a{index} 0 dc 0.5\n"]
    lines += [".control\n", "set num_threads=1\n", "op\n"]
    for index in range(len(geometries)):
        lines += [f"let body{index} = v(xr{index}.t1) - v(xr{index}.t2)\n",
                  f'echo "body{index} = $&body{index}"\n']
    lines += [".endc\n", ".end\n"]
    log = spice.run(setup, name, "".join(lines))
    ratios = {}
    for index, geometry in enumerate(geometries):
        found = re.findall(rf"^body{index} = (\S+)\s*$", log, flags=re.M)
        if len(found) != 1:
            raise NoiseError(f"{name}: expected one body{index} line, found {len(found)}")
        body = float(found[0])
        heads = 0.5 - body
        if not (0 < heads < body < 0.5):
            raise NoiseError(f"{name}: body {body} V of 0.5 V for {geometry}")
        ratios[geometry] = body / (heads / 2)
    return ratios


def add_poly_bodies(setup, spectra, deck, name="poly_bodies", temperature=None):
    """Give each xhigh_po resistor's body its thermal noise, scaled from its first head.

    The kit's body is a behavioural element, which ngspice's noise analysis
    leaves silent. Heads and body are in series, so the body's generator is
    the head's times the square root of their resistance ratio.
    """
    heads = sorted({generator[2:-len(".rend1_thermal")] for spectrum in spectra
                    for generator in spectrum.generators
                    if generator.startswith("r.") and generator.endswith(".rend1_thermal")})
    netlist = setup.netlist.read_text()
    geometry = {path: poly_geometry(path, deck, netlist) for path in heads}
    geometry = {path: value for path, value in geometry.items() if value is not None}
    if not geometry:
        return 0
    ratios = body_ratios(setup, geometry.values(), name, temperature)
    for spectrum in spectra:
        for path, value in geometry.items():
            head = spectrum.generators.get(f"r.{path}.rend1_thermal")
            if head is not None:
                spectrum.generators[f"r.{path}.body_thermal"] = head * np.sqrt(ratios[value])
    return len(geometry)
