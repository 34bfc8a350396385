#!/usr/bin/env python3
import argparse
import concurrent.futures
import copy
import csv
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import control, fits, linear, model, noise, operating, spice  # noqa: E402
from tomvara.measure import MeasureError  # noqa: E402

REFERENCES = np.linspace(operating.REFERENCE_LOW, operating.REFERENCE_HIGH, 33)     # 0.195 MHz steps
OUT_OF_RANGE = (100e6, 150e6)
RAMP_RATE = 10e3                 # C/s
RAMP_STRIDE = 256
LOCK_CYCLES = 12288              # reference cycles from loop release to the operating point
SETTLED_CYCLES = 512             # vi is read as its mean over the last of these
COMPLIANCE = 0.4                 # pump headroom to either rail, V
BIAS_HALF_CYCLES = 2048 + 128    # sequencer's bias and oscillator waits, ref_half cycles
RELEASE_HALF_CYCLES = 4
SEARCH_SETTLE = 16               # the search's wait after each code change, ref_half cycles
NOISE_REFERENCE = operating.REFERENCE


class StudyError(RuntimeError):
    pass


# LOGIC

def search(tables, reference, temperature):
    """The RTL's band search on the model's oscillator with preset high and cp_en low."""
    scalars = tables.at(temperature)

    def count_at_code(code, window_cycles):
        frequency = tables.frequency(code, scalars["vi_preset_v"], scalars["v_rest_v"], temperature)
        return control.count(frequency, reference, window_cycles)

    return control.band_search(count_at_code, control.SearchSettings())


def step_detector(detector, counts, high, low):
    """Step DETECTOR once per ref_half cycle; return its lock flag after each step.

    A locked detector fed one edge a cycle and quiet flags keeps its lock and
    its running difference, so such stretches are passed over once the
    synchroniser has been quiet for its own length. Only its window timer,
    which a loss of lock resets, would have moved. Once a monitor flag is held
    to the end and the detector has dropped lock, the rest is left out.
    """
    nominal = (counts == 1) & ~high & ~low
    disturbed = np.flatnonzero(~nominal)
    flagged = high | low
    held = counts.size - np.argmin(flagged[::-1]) if not flagged.all() else 0
    held = held if flagged[-1] else counts.size
    locked = np.zeros(counts.size, dtype=bool)
    quiet = 0
    index = 0
    while index < counts.size:
        # A flag held to the end keeps the detector from locking again, so it cannot lose lock
        if index > held + control.LockDetector.SYNC_STAGES and not detector.lock:
            break
        if detector.lock and quiet > control.LockDetector.SYNC_STAGES and nominal[index]:
            following = np.searchsorted(disturbed, index)
            stop = disturbed[following] if following < disturbed.size else counts.size
            locked[index:stop] = True
            index = stop
            continue
        locked[index] = detector.step(int(counts[index]), bool(high[index]), bool(low[index]))
        quiet = quiet + 1 if nominal[index] else 0
        index += 1
    return locked


def detector_inputs(trace, loop):
    counts = model.half_counts(trace, loop.period)
    high, low = model.flag_series(trace)
    return counts, model.half_flags(high)[:counts.size], model.half_flags(low)[:counts.size]


def start_phase(tables, reference):
    """The divider's latency, folded into the starting phase within half a period."""
    period = 1 / reference
    delay = tables.at(27)["divider_delay_s"]
    return (delay + period / 2) % period - period / 2


# OPERATING POINT

def acquire(parameters, tables, reference, temperature, lock_cycles=LOCK_CYCLES, settled_cycles=SETTLED_CYCLES):
    """Search, release and lock at one reference and temperature.

    Returns the search result, and for a successful search the loop at its
    operating point, the detector, the cycle of the lock flag and the settled vi.
    """
    result = search(tables, reference, temperature)
    point = {"search": result, "code": int(result.code), "cal_fail": bool(result.cal_fail)}
    if result.cal_fail:
        return point
    loop = model.Loop(parameters, reference, temperature, result.code)
    loop.state[model.E] = start_phase(tables, reference)
    loop.run(2 * RELEASE_HALF_CYCLES, preset=False, enable=False)
    detector = control.LockDetector()
    trace = loop.run(lock_cycles)
    locked = step_detector(detector, *detector_inputs(trace, loop))
    first = np.argmax(locked) if locked.any() else -1
    point.update(loop=loop, detector=detector, locked=bool(locked[-1]),
                 lock_half_cycles=int(first) + 1 if first >= 0 else None,
                 vi=float(np.mean(trace.vi[-settled_cycles:])),
                 vp=float(np.mean(trace.vp[-settled_cycles:])),
                 slips=trace.slip_count())
    return point


def loop_figures(tables, point, temperature):
    """Bandwidth (Hz) and peaking (dB) of the sampled loop at an operating point."""
    loop = model.linear_loop(tables, point["code"], point["vi"], temperature, point["loop"].reference)
    return linear.bandwidth(loop, sampled=True), linear.peaking_db(loop, sampled=True)


def cold_start_us(point, reference):
    """Reset release to the lock flag: sequencer waits, the search's own windows, lock wait."""
    searching = sum(SEARCH_SETTLE + window for _, window, _ in point["search"].counts)
    half_cycles = BIAS_HALF_CYCLES + searching + RELEASE_HALF_CYCLES + point["lock_half_cycles"]
    return 2e6 * half_cycles / reference


# INTEGRAL COVER

def cover_ratio(tables, code, search_temperature, end_temperature):
    """Integral range over half a bank step plus the drift, for a ramp between the ends.

    The range runs from the centre to the monitor's trip in the direction the
    drift moves vi, at the end temperature. Half the larger step beside CODE at
    the search temperature stands for the search residual.
    """
    centre = tables.centre
    start = tables.frequency(code, centre, tables.at(search_temperature)["v_rest_v"], search_temperature)
    end_scalars = tables.at(end_temperature)
    rest = end_scalars["v_rest_v"]
    end = tables.frequency(code, centre, rest, end_temperature)
    drift = start - end
    trip = end_scalars["trip_high_v"] if drift > 0 else end_scalars["trip_low_v"]
    reach = abs(tables.frequency(code, trip, rest, end_temperature) - end)
    neighbours = [c for c in (code - 1, code + 1) if 0 <= c < model.CODES]
    steps = [abs(tables.frequency(c, centre, rest, search_temperature) - start) for c in neighbours]
    return reach / (0.5 * max(steps) + abs(drift))


# RAMPS

def ramp(point, start_temperature, end_temperature):
    """Hold the operating point through a 10 C/ms ramp; count unlocks, slips and code writes.

    The core runs with a sparse trace first. A ramp with a slip or a monitor
    flag is run again cycle by cycle through the lock detector, from the last
    trace row before its first event, because until then the detector is
    locked with one edge a cycle and quiet flags, which cannot move it.
    """
    loop = point["loop"]
    cycles = int(np.ceil(abs(end_temperature - start_temperature) / RAMP_RATE * loop.reference))
    rate = np.sign(end_temperature - start_temperature) * RAMP_RATE
    saved = loop.state.copy()
    trace = loop.run(cycles, rate=rate, stride=RAMP_STRIDE)
    unlocks = 0
    if trace.events.size:
        row = (int(trace.events[0, 0]) - trace.start) // RAMP_STRIDE
        loop.state[:] = saved
        loop.state[[model.E, model.VI, model.VP, model.TEMPERATURE]] = (
            trace.error[row], trace.vi[row], trace.vp[row], trace.temperature[row])
        loop.state[model.CYCLE] = trace.cycle[row]
        detector = copy.deepcopy(point["detector"])
        full = loop.run(cycles - row * RAMP_STRIDE, rate=rate)
        locked = step_detector(detector, *detector_inputs(full, loop))
        unlocks = int(np.sum(locked[:-1] & ~locked[1:]) + (not locked[0]))
    vdd = loop.tables.vdd
    headroom = float(min(np.min(trace.vi) - COMPLIANCE, vdd - COMPLIANCE - np.max(trace.vi)))
    return {"unlocks": unlocks, "slips": trace.slip_count(), "code_changes": 0,
            "headroom": headroom, "trace": trace, "period": loop.period}


def worst_ramp(ramps):
    """The ramp with the most unlocks, then slips, then the least headroom."""
    if not ramps:
        raise StudyError("no ramp to choose from")
    return max(ramps, key=lambda r: (r["unlocks"], r["slips"], -r["headroom"]))


def save_trajectory(path, result):
    trace = result["trace"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "temperature_c", "vi_v", "vp_v", "phase_error_s"])
        for row in zip((trace.cycle - trace.start) * result["period"], trace.temperature,
                       trace.vi, trace.vp, trace.error):
            writer.writerow([f"{value:.6e}" for value in row])


# WHOLE STUDY

def failed_ramp():
    """A ramp whose starting search or lock failed: the lock it needs was never there."""
    return {"unlocks": 1, "slips": 0, "code_changes": 0, "headroom": np.inf, "trace": None}


def study(parameters, folder=None):
    """Every row's worst figure over the references and temperatures.

    A reference inside the range whose search ends in cal_fail, or that never
    locks, is given the larger of the centre's distance to either rail as its
    distance from the centre, the most vi can have, and each ramp from it
    counts as one unlock.
    """
    tables = model.Tables(parameters)
    ends = (model.TEMPERATURES[0], model.TEMPERATURES[-1])
    bandwidths, peaks, offsets, covers, ramps, starts = [], [], [], [], [], []
    misses = failures = 0
    for reference in OUT_OF_RANGE:
        for temperature in model.TEMPERATURES:
            result = search(tables, reference, temperature)
            misses += 0 if result.cal_fail else 1

    for reference in REFERENCES:
        points = {}
        for temperature in model.TEMPERATURES:
            point = acquire(parameters, tables, reference, temperature)
            points[temperature] = point
            if point["cal_fail"] or not point["locked"]:
                failures += 1
                offsets.append(max(tables.centre, tables.vdd - tables.centre))
                continue
            bandwidth, peak = loop_figures(tables, point, temperature)
            bandwidths.append(bandwidth)
            peaks.append(peak)
            offsets.append(abs(point["vi"] - tables.centre))
            starts.append(cold_start_us(point, reference))
        for start, end in (ends, ends[::-1]):
            if points[start]["cal_fail"] or not points[start]["locked"]:
                ramps.append(failed_ramp())
                continue
            covers.append(cover_ratio(tables, points[start]["code"], start, end))
            ramps.append(ramp(points[start], start, end))

    held = [r for r in ramps if r["trace"] is not None]
    if not (bandwidths and covers and held):
        raise StudyError("no reference locked at every temperature")
    if folder is not None:
        save_trajectory(pathlib.Path(folder) / "ramp_worst.csv", worst_ramp(held))
    return {
        "bw_low_mhz": min(bandwidths) / 1e6, "bw_high_mhz": max(bandwidths) / 1e6,
        "peaking_db": max(peaks), "search_vint_offset_v": max(offsets),
        "search_failures": failures,
        "out_of_range_misses": misses, "int_cover_ratio": min(covers),
        "ramp_unlocks": sum(r["unlocks"] for r in ramps),
        "ramp_slips": sum(r["slips"] for r in ramps),
        "ramp_code_changes": sum(r["code_changes"] for r in ramps),
        "ramp_headroom_v": min(r["headroom"] for r in held),
        "cold_start_lock_us": max(starts),
    }


# NOISE

def noise_point(parameters, temperature, lock_cycles=LOCK_CYCLES, settled_cycles=SETTLED_CYCLES):
    """The lock at the nominal reference and the corner's own temperature, for the noise budget."""
    tables = model.Tables(parameters)
    point = acquire(parameters, tables, NOISE_REFERENCE, temperature, lock_cycles, settled_cycles)
    if point["cal_fail"] or not point["locked"]:
        raise StudyError(f"no lock at {NOISE_REFERENCE / 1e6:g} MHz and {temperature:g} C for the noise budget")
    return tables, point


# CONVERGENCE

CONVERGED = 0.02                 # largest change of a row with its window doubled
TERMS = ("isf", "tail", "step", "sweep", "grid", "lock")


def convergence(setup, terms=TERMS):
    """Every row of the noise budget with each term's window doubled in turn, from the last bench run.

    The bench's own run at the corner leaves the fitted parameters and the
    divider chain's run in its folder. The "step" term halves the largest
    steps of the kicked and tail transients. The "lock" term doubles the
    model's lock and its settled average, which set the operating point.
    TERMS may name a subset, and the record says which ran.
    """
    path = setup.dir / "model_parameters.json"
    if not path.exists():
        raise StudyError(f"{path} is missing, so the bench must run at {setup.corner} first")
    parameters = model.load_parameters(path)
    runs = {}
    base = noise.Windows()
    budgets = {}
    moved = {}
    tables, point = noise_point(parameters, setup.temp)
    budgets["base"] = noise.estimate(setup, tables, point, setup.temp, spice.workers(), base, runs)
    for term in terms:
        if term == "lock":
            # The oscillator's runs are kept, so this term is the loop's shaping at the longer lock
            tables, point = noise_point(parameters, setup.temp, 2 * LOCK_CYCLES, 2 * SETTLED_CYCLES)
            windows = base
            moved = {key: point[key] - budgets["base"]["details"][f"{key}_v"] for key in ("vi", "vp")}
        else:
            tables, point = noise_point(parameters, setup.temp)
            windows = base.doubled(term)
        budgets[term] = noise.estimate(setup, tables, point, setup.temp, spice.workers(), windows, runs)
    rows = list(budgets["base"]["details"]["jitter_fs"]) + ["total"]
    table = {}
    for term in ("base",) + tuple(terms):
        jitter = dict(budgets[term]["details"]["jitter_fs"], total=budgets[term]["figures"]["jitter_ps"] * 1e3)
        table[term] = jitter
    changes = {term: {row: change(table["base"][row], table[term][row]) for row in rows} for term in terms}
    record = {"corner": setup.corner, "temperature_c": setup.temp, "windows": dataclass_dict(base), "terms": list(terms),
              "jitter_fs": table, "change": changes, "lock_moved_v": moved,
              "tail_slope_hz_per_a": {term: budgets[term]["details"]["tail_slope_hz_per_a"] for term in budgets},
              "cpu_s": spice.cpu_seconds()}
    (setup.dir / "noise_convergence.json").write_text(json.dumps(record, indent=1) + "\n")
    if "lock" in terms:
        print("lock doubled moves " + ", ".join(f"{key} by {value * 1e6:+.1f} uV" for key, value in moved.items()))
    print("| Row | " + " | ".join(("base, fs",) + tuple(f"{term} doubled" for term in terms)) + " |")
    print("|---" * (len(terms) + 2) + "|")
    for row in rows:
        cells = [f"{table['base'][row]:.1f}"] + [percent(changes[term][row]) for term in terms]
        print(f"| {row} | " + " | ".join(cells) + " |")
    return changes


def change(before, after):
    """Relative change, zero where both are zero."""
    if not (np.isfinite(before) and np.isfinite(after)):
        raise StudyError(f"a jitter row is not a number ({before}, {after})")
    if before == 0:
        return 0.0 if after == 0 else np.inf
    return after / before - 1


def percent(value):
    return f"{100 * value:+.2f} %"


def dataclass_dict(windows):
    return {field: getattr(windows, field) for field in windows.__dataclass_fields__}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--convergence", action="store_true",
                        help="the noise budget with each window doubled, on the last run's fits")
    parser.add_argument("--terms", nargs="+", choices=TERMS, default=list(TERMS),
                        help="the windows to double in the convergence check")
    options = parser.parse_args()
    setup = spice.Setup("model")
    if options.convergence:
        changes = convergence(setup, tuple(options.terms))
        setup.done()
        moved = [(term, row) for term, rows in changes.items() for row, value in rows.items()
                 if abs(value) >= CONVERGED]
        if moved:
            sys.exit("model: not converged: " + ", ".join(f"{row} with {term} doubled" for term, row in moved))
        return
    parameters = fits.characterise(setup, f"model bench at {setup.corner}")
    model.save_parameters(parameters, setup.dir / "model_parameters.json")
    tables, point = noise_point(parameters, setup.temp)

    # The noise budget's ngspice runs go beside the study, which runs no ngspice.
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        budget = pool.submit(noise.estimate, setup, tables, point, setup.temp, spice.workers())
        figures = study(parameters, setup.dir)
        budget = budget.result()
    noise.save(budget, setup.dir)

    spice.figure("bw_mhz", figures["bw_low_mhz"])
    spice.figure("bw_mhz", figures["bw_high_mhz"])
    for name in ("peaking_db", "search_vint_offset_v", "search_failures", "out_of_range_misses",
                 "int_cover_ratio", "ramp_unlocks", "ramp_slips", "ramp_code_changes",
                 "ramp_headroom_v", "cold_start_lock_us"):
        spice.figure(name, figures[name])
    for name, value in budget["figures"].items():
        spice.figure(name, value)
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, model.ParameterError, StudyError, OSError) as error:
        sys.exit(f"model: {error}")
