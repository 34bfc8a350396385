"""Ramp studies from both temperature ends on the fitted model; generates doc/ramp.png.

The model bench leaves its parameter file in its run folder, for example
build/run/model/slow/model_parameters.json after
TOMVARA_CORNER=slow python3 benches/model.py. Usage:

    python3 tools/ramp_study.py PARAMETERS [--output doc/ramp.png] [--reference MHZ]
"""
import argparse
import copy
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import model, spice  # noqa: E402

COLD, HOT = model.TEMPERATURES[0], model.TEMPERATURES[-1]
DIRECTIONS = ((COLD, HOT), (HOT, COLD))
PLOT_BINS = 2048


class RampError(RuntimeError):
    pass


# LEVELS AND MARGINS

def levels(tables, temperatures, key):
    """A fitted scalar along TEMPERATURES, on the model's own quadratic through the fitted three."""
    fitted = tables.temperatures
    t = np.clip(np.asarray(temperatures, dtype=float), fitted[0], fitted[-1])
    values = tables.scalars[:, model.SCALARS.index(key)]
    result = np.zeros_like(t)
    for j in range(3):
        weight = np.ones_like(t)
        for m in range(3):
            if m != j:
                weight *= (t - fitted[m]) / (fitted[j] - fitted[m])
        result += weight * values[j]
    return result


def trip_margin(vi, high, low):
    """Least distance of vi inside the monitor's trips (V); negative once a trip is passed."""
    vi = np.asarray(vi, dtype=float)
    if vi.size == 0 or not np.all(np.isfinite(vi)):
        raise RampError("vi trace is empty or not finite")
    return float(np.min(np.minimum(np.asarray(high) - vi, vi - np.asarray(low))))


def envelope(values, bins=PLOT_BINS):
    """Lowest and highest value in each of BINS equal stretches, for plotting a long trace."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RampError("nothing to plot")
    edges = np.linspace(0, values.size, min(bins, values.size) + 1).astype(int)
    low = np.minimum.reduceat(values, edges[:-1])
    high = np.maximum.reduceat(values, edges[:-1])
    return edges[:-1], low, high


def worst(results):
    """The result with the most unlocks, then slips, then the least trip margin."""
    if not results:
        raise RampError("no ramp to choose from")
    return max(results, key=lambda r: (r["unlocks"], r["slips"], -r["trip_margin_v"]))


# RAMPS

def counted_ramp(bench, parameters, reference, start, end):
    """The model bench's own ramp at one reference, with its trip margin from the sparse trace."""
    tables = model.Tables(parameters)
    point = bench.acquire(parameters, tables, reference, start)
    if point["cal_fail"] or not point["locked"]:
        return {"reference": reference, "start": start, "end": end, "unlocks": 1, "slips": 0,
                "trip_margin_v": -np.inf, "headroom_v": -np.inf, "code": point["code"],
                "failed": "cal_fail" if point["cal_fail"] else "no lock"}
    result = bench.ramp(point, start, end)
    trace = result["trace"]
    margin = trip_margin(trace.vi, levels(tables, trace.temperature, "trip_high_v"),
                         levels(tables, trace.temperature, "trip_low_v"))
    return {"reference": reference, "start": start, "end": end, "unlocks": result["unlocks"],
            "slips": result["slips"], "trip_margin_v": margin, "headroom_v": result["headroom"],
            "code": point["code"], "failed": None}


def worst_reference(bench, parameters, references):
    """The reference whose two ramps together unlock most, then slip most, then come nearest a trip."""
    summaries = []
    for reference in references:
        ramps = [counted_ramp(bench, parameters, reference, start, end) for start, end in DIRECTIONS]
        summaries.append({"reference": reference, "ramps": ramps,
                          "unlocks": sum(r["unlocks"] for r in ramps),
                          "slips": sum(r["slips"] for r in ramps),
                          "trip_margin_v": min(r["trip_margin_v"] for r in ramps)})
    return worst(summaries), summaries


def full_ramp(bench, parameters, reference, start, end, rate=None):
    """Every cycle of one ramp after search and lock at START, with the lock flag stepped throughout.

    Returns None where the search fails or the loop never locks at START.
    """
    rate = bench.RAMP_RATE if rate is None else rate
    tables = model.Tables(parameters)
    point = bench.acquire(parameters, tables, reference, start)
    if point["cal_fail"] or not point["locked"]:
        return None
    loop = point["loop"]
    cycles = int(np.ceil(abs(end - start) / rate * loop.reference))
    trace = loop.run(cycles, rate=np.sign(end - start) * rate)
    detector = copy.deepcopy(point["detector"])
    locked = bench.step_detector(detector, *bench.detector_inputs(trace, loop))
    unlocks = int(np.sum(locked[:-1] & ~locked[1:]) + (not locked[0]))
    high = levels(tables, trace.temperature, "trip_high_v")
    low = levels(tables, trace.temperature, "trip_low_v")
    unlocked = np.flatnonzero(~locked)
    return {"reference": reference, "start": start, "end": end, "code": point["code"],
            "trace": trace, "locked": locked, "unlocks": unlocks, "slips": trace.slip_count(),
            "trip_high": high, "trip_low": low, "trip_margin_v": trip_margin(trace.vi, high, low),
            "first_unlock_c": float(trace.temperature[2 * unlocked[0]]) if unlocked.size else None,
            "vi_start": float(trace.vi[0]), "vi_end": float(trace.vi[-1]),
            "compliance_v": bench.COMPLIANCE, "vdd": tables.vdd}


# PLOT

def plot(ramps, parameters, output, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(4, 2, figsize=(10, 8.4), dpi=100, sharex="col")
    for column, ramp in enumerate(ramps):
        trace = ramp["trace"]
        index, _, _ = envelope(trace.temperature)
        temperature = trace.temperature[index]
        rows = (("vi (V)", trace.vi, 1.0), ("vp (V)", trace.vp, 1.0), ("phase error (ps)", trace.error, 1e12))
        for row, (label, values, scale) in enumerate(rows):
            axis = axes[row, column]
            _, low, high = envelope(values * scale)
            axis.fill_between(temperature, low, high, color="C0", linewidth=0.6, step="mid")
            axis.plot(temperature, 0.5 * (low + high), color="C0", linewidth=0.8)
            axis.set_ylabel(label)
            axis.grid(alpha=0.3)
        axis = axes[0, column]
        axis.plot(temperature, ramp["trip_high"][index], color="C3", linewidth=1, label="vi_hi trip")
        axis.plot(temperature, ramp["trip_low"][index], color="C1", linewidth=1, label="vi_lo trip")
        for level in (ramp["compliance_v"], ramp["vdd"] - ramp["compliance_v"]):
            axis.axhline(level, color="0.5", linestyle=":", linewidth=1)
        axis.text(0.02, 0.80, f"least margin to a trip {ramp['trip_margin_v'] * 1e3:+.0f} mV",
                  transform=axis.transAxes, fontsize=8)
        axis.legend(fontsize=7, loc="upper right")

        half = np.arange(ramp["locked"].size) * 2
        _, flag, _ = envelope(ramp["locked"].astype(float))
        flag_index, _, _ = envelope(half)
        axis = axes[3, column]
        axis.step(trace.temperature[half[flag_index]], flag, where="post", color="C2")
        axis.set_ylim(-0.15, 1.15)
        axis.set_yticks([0, 1], ["lost", "lock"])
        axis.set_xlabel("junction temperature (C)")
        axis.grid(alpha=0.3)
        if ramp["first_unlock_c"] is not None:
            for row in range(4):
                axes[row, column].axvline(ramp["first_unlock_c"], color="0.4", linestyle="--", linewidth=0.8)
        if ramp["start"] > ramp["end"]:
            axis.invert_xaxis()
        unlocks = f"{ramp['unlocks']} unlock{'s' if ramp['unlocks'] != 1 else ''}"
        axes[0, column].set_title(f"search at {ramp['start']:g} C, code {ramp['code']}, ramp to "
                                  f"{ramp['end']:g} C: {unlocks}, {ramp['slips']} slips", fontsize=9)

    reference = ramps[0]["reference"]
    figure.suptitle(f"10 C/ms ramps at {reference / 1e6:.3f} MHz, model fitted at {parameters['corner']} "
                    f"({parameters['run']})", fontsize=10)
    figure.text(0.01, 0.005, f"Generated by tools/ramp_study.py from {source}. The dotted lines are "
                "the pumps' compliance, 0.4 V from either rail.", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    figure.savefig(output, metadata={"Software": "tools/ramp_study.py"})
    plt.close(figure)


def summary_line(ramp):
    unlock = "none" if ramp["first_unlock_c"] is None else f"{ramp['first_unlock_c']:.1f} C"
    return (f"{ramp['start']:g} to {ramp['end']:g} C at {ramp['reference'] / 1e6:.4f} MHz, code {ramp['code']}: "
            f"unlocks {ramp['unlocks']}, slips {ramp['slips']}, first loss of lock {unlock}, "
            f"vi {ramp['vi_start']:.3f} to {ramp['vi_end']:.3f} V, least margin to a trip "
            f"{ramp['trip_margin_v'] * 1e3:+.0f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="model_parameters.json from a model bench run")
    parser.add_argument("--output", default=str(ROOT / "doc" / "ramp.png"))
    parser.add_argument("--reference", type=float, help="reference in MHz, instead of the worst one")
    parser.add_argument("--source", help="run named in the plot's footer (default: the file's own run)")
    parser.add_argument("--summary", help="JSON file for the figures of both ramps")
    args = parser.parse_args(argv)

    path = pathlib.Path(args.parameters)
    if not path.is_file():
        raise RampError(f"{path}: no parameter file; run the model bench at the corner first "
                        "(TOMVARA_CORNER=slow python3 benches/model.py)")
    parameters = model.load_parameters(path)
    bench = spice.bench_module("model")

    if args.reference is None:
        chosen, summaries = worst_reference(bench, parameters, bench.REFERENCES)
        reference = chosen["reference"]
        counted = sum(s["unlocks"] for s in summaries)
        print(f"{counted} unlocks over {2 * len(summaries)} ramps; worst reference "
              f"{reference / 1e6:.4f} MHz with {chosen['unlocks']} unlocks")
    else:
        reference, summaries = args.reference * 1e6, None

    ramps = [full_ramp(bench, parameters, reference, start, end) for start, end in DIRECTIONS]
    if any(r is None for r in ramps):
        raise RampError(f"no lock at {reference / 1e6:.4f} MHz at one temperature end")
    if summaries is not None:
        counted = next(s for s in summaries if s["reference"] == reference)["ramps"]
        for full, sparse in zip(ramps, counted):
            if (full["unlocks"], full["slips"]) != (sparse["unlocks"], sparse["slips"]):
                raise RampError(f"the ramp from {full['start']:g} C gives {full['unlocks']} unlocks and "
                                f"{full['slips']} slips cycle by cycle against the bench's "
                                f"{sparse['unlocks']} and {sparse['slips']}")
    for ramp in ramps:
        print(summary_line(ramp))

    shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
    plot(ramps, parameters, args.output, args.source or f"the parameters of the {parameters['run']} ({shown})")
    if args.summary:
        keys = ("reference", "start", "end", "code", "unlocks", "slips", "trip_margin_v",
                "first_unlock_c", "vi_start", "vi_end")
        pathlib.Path(args.summary).write_text(json.dumps([{k: r[k] for k in keys} for r in ramps], indent=1))
    return ramps


if __name__ == "__main__":
    try:
        main()
    except (RampError, model.ParameterError, OSError) as error:
        sys.exit(f"ramp_study: {error}")
