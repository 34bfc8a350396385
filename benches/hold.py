"""The whole transistor deck at each temperature end on the code and vi the model picked at the other (make hold).

At the corner (TOMVARA_CORNER), the model's band search and lock run at the
nominal reference, the cycles deck's own, on the model bench's parameter file for that corner
(build/run/model/CORNER/model_parameters.json), at -40 C and at 125 C, as in
the model bench's ramps. Each end's code and settled vi then start the cycles
bench's deck (ten reference cycles of the whole transistor loop from lock,
regulator included) at the other end:

- heated: searched and locked at -40 C, the deck at 125 C;
- cooled: searched and locked at 125 C, the deck at -40 C.

The deck starts vi where a 10 C/ms ramp would have carried it on that code:
at the vi that gives the target on a fit of the same code at the deck's
temperature (operating.code_fit, as tuning_fit fits it). A ramp moves vi
about 0.2 uV a cycle, so the integral pump's dummy node has followed it; a
deck started from the picked vi would move vi 0.1 to 0.5 V in 2 ns, and the
dummy's lag would then step vi against the correction for some 20 cycles and
flip the sign row. Where the fit's span holds no such vi, the deck starts at
the span's end nearest the target, outside the window. The deck's own vi
correction takes the fit's slope there. The case holds when that
settled vi lies inside the monitor's trips at the deck's temperature (the
model's fitted levels, from monitor.characterise at the corner and that
temperature), the deck's own monitor raises no flag, and the cycles bench's
count and sign rows are zero. A search that ends in cal_fail, a model that
does not lock, or a settled vi outside the window at the search's own end is
a failed case without a deck run.

The record also keeps what explains a case: the warm-up's error beside the
model's, the vi the fit needs, vosc and vp at the end, the frequency error
over the counted cycles from the phase error's slope, the integral pump's
dummy node less vi, and each cycle's step of vi less vosc.

Figures are printed per case (heated_*, cooled_*); the record is hold.json in
the run folder.
"""
import argparse
import copy
import json
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import measure, model, operating, spice  # noqa: E402
from tomvara.measure import MeasureError  # noqa: E402

cycles = spice.bench_module("cycles")
model_bench = spice.bench_module("model")

REFERENCE = operating.REFERENCE
TARGET = operating.RATIO * REFERENCE
COLD, HOT = model.TEMPERATURES[0], model.TEMPERATURES[-1]
CASES = (("heated", COLD, HOT), ("cooled", HOT, COLD))
# written after the cycles bench's vectors: the deck's own monitor outputs, and
# the integral pump's dummy node, which its buffer holds at vi
EXTRA = ("v(vi_hi)", "v(vi_lo)", "v(xtop.xcpi.dummy)")
GRID = 6001                   # vi points of the fit's span, as operating.vi_for
MODEL_RUNS = ROOT / "build" / "run" / "model"


class HoldError(RuntimeError):
    pass


def parameters_path(corner):
    return MODEL_RUNS / corner / "model_parameters.json"


def fitted_on(folder, cells):
    """Whether the model bench's run in FOLDER simulated CELLS, the text of every leaf cell's netlist."""
    path = pathlib.Path(folder) / "cells.spice"
    return path.exists() and path.read_text() == cells


# THE MODEL'S PICK

def inside(vi, low, high):
    """Whether VI lies strictly between the monitor's trips LOW and HIGH; a missing vi does not."""
    return vi is not None and bool(np.isfinite(vi)) and low < vi < high


def picked(point, trips, temperature):
    """Code and vi of the model's search and lock at TEMPERATURE, from model bench acquire's POINT.

    TRIPS is (trip_low_v, trip_high_v) at that temperature. failure names why
    the pick cannot start the other end's deck, or is None.
    """
    low, high = trips
    code = int(point["code"])
    result = {"code": code, "cal_fail": bool(point["cal_fail"]), "locked": bool(point.get("locked", False)),
              "vi_v": None, "search_trip_low_v": float(low), "search_trip_high_v": float(high), "failure": None}
    if point["cal_fail"]:
        result["failure"] = f"the model's search at {temperature:g} C ends in cal_fail (parked on code {code})"
        return result
    result["vi_v"] = float(point["vi"])
    if not point["locked"]:
        result["failure"] = f"the model does not lock at {temperature:g} C on code {code}"
    elif not inside(result["vi_v"], low, high):
        result["failure"] = (f"the model's settled vi {result['vi_v']:.4f} V at {temperature:g} C lies outside "
                             f"its window {low:.4f} to {high:.4f} V")
    return result


def pick(parameters, tables, temperature):
    """The model bench's search and lock at the nominal reference (the cycles deck's) and TEMPERATURE."""
    point = model_bench.acquire(parameters, tables, REFERENCE, temperature)
    table = parameters[f"{temperature}"]
    return picked(point, (table["trip_low_v"], table["trip_high_v"]), temperature)


# CORRECTION GAIN

def correction_gain(fit, start):
    """Ki (Hz/V) for the deck's vi correction from START, V from the centre, on the far end's FIT.

    The secant from START to the nearest vi of the fitted span at which the
    fit gives its target, or, when the span holds none, to the span's end where
    the fit comes nearest. Returns the gain, that end point (V from the centre)
    and whether the target lies inside the span. A secant too short to read
    gives the fit's slope at START.
    """
    span = fit["vi_span_v"]
    poly = fit["vi_poly"]
    grid = np.linspace(-span, span, GRID)
    error = np.polyval(poly, grid) - fit["target_hz"]
    crossings = np.flatnonzero(np.sign(error[:-1]) != np.sign(error[1:]))
    reached = crossings.size > 0
    if reached:
        ends = [grid[k] - error[k] * (grid[k + 1] - grid[k]) / (error[k + 1] - error[k]) for k in crossings]
        end = float(min(ends, key=lambda x: abs(x - start)))
    else:
        end = float(grid[0] if abs(error[0]) < abs(error[-1]) else grid[-1])
    if abs(end - start) < 1e-3:
        gain = float(np.polyval(np.polyder(poly), start))
    else:
        gain = float((np.polyval(poly, start) - np.polyval(poly, end)) / (start - end))
    if not np.isfinite(gain) or gain == 0:
        raise HoldError(f"code {fit['code']}'s fit gives no vi gain from {start:+.4f} V")
    return gain, end, reached


# THE DECK AT THE OTHER END

def at_temperature(setup, temperature):
    """SETUP with its header at TEMPERATURE (C); process, supply and passives stay at the corner."""
    moved = copy.copy(setup)
    moved.header = setup.header_at(temperature)
    moved.temp = float(temperature)
    return moved


def settled(time, wave, start, stop):
    """WAVE's mean from START to STOP."""
    return float(measure.charge(time, wave, start, stop) / (stop - start))


def far_fit(setup, name, code, vi, temperature):
    """CODE fitted at TEMPERATURE, and the fit's view of the move from VI: gain, the vi it needs, reached."""
    fit = operating.code_fit(setup, code, TARGET, temperature=temperature, name=f"{name}_fit")
    (setup.dir / f"{name}_fit.json").write_text(json.dumps(fit, indent=1))
    gain, end, reached = correction_gain(fit, vi - setup.vi_centre)
    return fit, {"fit_ki_hz_per_v": fit["ki_hz_per_v"], "correction_ki_hz_per_v": gain,
                 "fit_vi_v": setup.vi_centre + end, "fit_reaches_target": reached}


def deck_run(setup, name, fit, gain, vi, temperature):
    """The cycles deck at TEMPERATURE on FIT's code from VI, its correction at GAIN (Hz/V); its rows."""
    far = at_temperature(setup, temperature)
    deck_fit = dict(fit, ki_hz_per_v=gain)
    placed, time, waves = cycles.simulate(far, deck_fit, vi, name, EXTRA)
    rows = cycles.analyse(far, deck_fit, placed, time, waves)
    (setup.dir / f"{name}_placement.json").write_text(json.dumps(placed, indent=1))
    wave = dict(zip(cycles.VECTORS + EXTRA, waves))
    edges = rows["ref_edges"]
    first, last = (edges[0], edges[1]), (edges[-2], edges[-1])
    counted = (time >= edges[0]) & (time <= edges[-1])
    lag = wave["v(xtop.xcpi.dummy)"] - wave["v(xtop.vi)"]
    errors = rows["errors"][:cycles.CYCLES]
    return {
        "count_error": rows["count_error"], "sign_errors": rows["sign_errors"],
        "warm_error_hz": rows["warm_error_hz"], "first_error_s": rows["first_error_s"],
        "end_error_hz": end_error(errors),
        "vi_step_v": placed["vi_step_v"],
        "vi_settled_v": settled(time, wave["v(xtop.vi)"], *last),
        "vosc_settled_v": settled(time, wave["v(xtop.vosc)"], *last),
        "vp_settled_v": settled(time, wave["v(xtop.vp)"], *last),
        # a flag is read at half the supply, as monitor.trips reads it
        "vi_hi_raised": bool(np.any(wave["v(vi_hi)"][counted] > setup.vdd / 2)),
        "vi_lo_raised": bool(np.any(wave["v(vi_lo)"][counted] > setup.vdd / 2)),
        "dummy_lag_first_v": settled(time, lag, *first), "dummy_lag_last_v": settled(time, lag, *last),
        "cint_steps_v": rows["cint_steps_v"],
        "phase_errors_s": errors.tolist()}


def end_error(errors):
    """The oscillator's frequency less the target over the counted cycles, from the phase error's slope (Hz).

    fb lags a little more each cycle when the oscillator runs slow.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("the frequency error needs two finite phase errors or more")
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return float(operating.RATIO / (cycles.PERIOD + slope) - TARGET)


def judged(case):
    """CASE with its window judgement and verdict from whatever it holds; failure names every shortfall."""
    low, high = case["trip_low_v"], case["trip_high_v"]
    case["inside_window"] = inside(case.get("vi_settled_v"), low, high)
    ran = case.get("count_error") is not None
    raised = [flag for flag in ("vi_hi", "vi_lo") if case.get(f"{flag}_raised")]
    case["held"] = bool(case["failure"] is None and ran and case["inside_window"]
                        and case["count_error"] == 0 and case["sign_errors"] == 0 and not raised)
    if case["failure"] is None and ran and not case["held"]:
        reasons = []
        if not case["inside_window"]:
            reasons.append(f"vi settles at {case['vi_settled_v']:.4f} V at {case['run_c']:g} C, outside the "
                           f"window {low:.4f} to {high:.4f} V")
        if raised:
            reasons.append(f"the deck's monitor raises {' and '.join(raised)}")
        for row in ("count_error", "sign_errors"):
            if case[row]:
                reasons.append(f"{row} {case[row]} of {cycles.CYCLES} cycles")
        case["failure"] = "; ".join(reasons)
    return case


def run_case(setup, parameters, tables, name, search_temperature, run_temperature):
    """One direction: the model's pick at SEARCH_TEMPERATURE, then the deck at RUN_TEMPERATURE, judged."""
    start = spice.cpu_seconds()
    near = pick(parameters, tables, search_temperature)
    model_cpu = spice.cpu_seconds() - start
    far = parameters[f"{run_temperature}"]
    case = {"case": name, "searched_c": search_temperature, "run_c": run_temperature,
            "code": near["code"], "cal_fail": near["cal_fail"], "locked": near["locked"],
            "vi_start_v": near["vi_v"], "search_trip_low_v": near["search_trip_low_v"],
            "search_trip_high_v": near["search_trip_high_v"],
            "trip_low_v": float(far["trip_low_v"]), "trip_high_v": float(far["trip_high_v"]),
            "failure": near["failure"], "count_error": None, "sign_errors": None, "vi_settled_v": None,
            "model_cpu_s": model_cpu, "fit_cpu_s": 0.0, "deck_cpu_s": 0.0}
    if near["failure"] is None:
        rest = tables.at(run_temperature)["v_rest_v"]
        case["model_warm_error_hz"] = float(tables.frequency(near["code"], near["vi_v"], rest, run_temperature)
                                            - TARGET)
        begun = spice.cpu_seconds()
        try:
            fit, view = far_fit(setup, name, near["code"], near["vi_v"], run_temperature)
            case.update(view)
        except (spice.SimulationError, MeasureError, HoldError, ValueError) as error:
            case["failure"] = f"code {near['code']}'s fit at {run_temperature:g} C failed: {error}"
        case["fit_cpu_s"] = spice.cpu_seconds() - begun
        if case["failure"] is None:
            begun = spice.cpu_seconds()
            case["vi_deck_v"] = case["fit_vi_v"]
            case["correction_ki_hz_per_v"] = correction_gain(fit, case["vi_deck_v"] - setup.vi_centre)[0]
            try:
                case.update(deck_run(setup, name, fit, case["correction_ki_hz_per_v"], case["vi_deck_v"],
                                     run_temperature))
            except (spice.SimulationError, MeasureError, ValueError) as error:
                case["failure"] = f"the deck at {run_temperature:g} C gave no rows: {error}"
            case["deck_cpu_s"] = spice.cpu_seconds() - begun
    return judged(case)


def commit():
    """HEAD of the checkout, marked when tracked files other than doc/hold.md differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    changed = [line for line in changed if not line.endswith("doc/hold.md")]
    return head + (" with uncommitted changes" if changed else "")


def report(case):
    name = case["case"]
    for key in ("code", "vi_start_v", "vi_settled_v", "trip_low_v", "trip_high_v", "count_error", "sign_errors"):
        if case.get(key) is not None:
            spice.figure(f"{name}_{key}", case[key])
    if case.get("warm_error_hz") is not None:
        spice.figure(f"{name}_warm_error_mhz", case["warm_error_hz"] / 1e6)
    spice.figure(f"{name}_inside_window", int(case["inside_window"]))
    spice.figure(f"{name}_held", int(case["held"]))
    spice.figure(f"{name}_cpu_s", case["model_cpu_s"] + case["fit_cpu_s"] + case["deck_cpu_s"])
    if case["failure"]:
        print(f"{name} failed: {case['failure']}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--parameters", type=pathlib.Path,
                        help="the model's parameter file (default: the model bench's run at the corner)")
    options = parser.parse_args()
    setup = spice.Setup("hold")
    path = options.parameters or parameters_path(setup.corner)
    parameters = model.load_parameters(path)
    if parameters["corner"] != setup.corner:
        raise HoldError(f"{path} was fitted at {parameters['corner']}, not {setup.corner}")
    if options.parameters is None and not fitted_on(path.parent, (setup.dir / "cells.spice").read_text()):
        raise HoldError(f"{path} was fitted on other cells than these: run the model bench at {setup.corner} again")
    tables = model.Tables(parameters)
    record = {"bench": "hold", "corner": setup.corner, "commit": commit(), "reference_hz": REFERENCE,
              "target_hz": TARGET, "parameters": str(path), "parameters_run": parameters["run"], "cases": []}
    for name, search_temperature, run_temperature in CASES:
        case = run_case(setup, parameters, tables, name, search_temperature, run_temperature)
        record["cases"].append(case)
        report(case)
        (setup.dir / "hold.json").write_text(json.dumps(record, indent=1) + "\n")
    record["cpu_s"] = spice.cpu_seconds()
    (setup.dir / "hold.json").write_text(json.dumps(record, indent=1) + "\n")
    spice.figure("cases_held", sum(case["held"] for case in record["cases"]))
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, model.ParameterError, HoldError, OSError) as error:
        sys.exit(f"hold: {error}")
