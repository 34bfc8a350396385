#!/usr/bin/env python3
import concurrent.futures
import copy
import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import corners, oscillator, spice  # noqa: E402
from tomvara.measure import MeasureError  # noqa: E402

WINDOW = 0.2
STARTUP_CODES = (0, 15)    # end codes of the bank
MIDDLE_CODE = 8            # tail current and amplitude with both controls at rest
SUPPLY_ENDS = (1.71, 1.89)  # V, the specification's supply range
TARGET = 4e9

# BAND OVER TEMPERATURE
# The band is judged at the corner's temperature and at both ends of the
# specification's range, with the corner's process, supply and passives. At
# the ends only the edges that bear on the rows run: code 15's low edge, the
# band's bottom, code 0's high edge, its top, and the carry from code 7 to 8,
# where the bank's largest step leaves the least overlap (97.0, 121.7 and
# 128.6 MHz at -40, 27 and 125 C at tt, every pair run). overlap_min_mhz is
# thus the least over every pair at the corner's temperature and over the 7 to
# 8 carry at the ends. All 16 codes at the ends took the bench from 126 to 279
# CPU-s at tt, these four edges to 151 CPU-s (91 s of wall time on two CPUs,
# against 126 s before).
ENDS = corners.TEMPERATURES   # C, by name
CARRY = 7                     # code below the bank's largest step
END_EDGES = (oscillator.BOTTOM, oscillator.TOP, (CARRY, "low"), (CARRY + 1, "high"))


def nearest_code(low, high):
    """The code whose window centre is nearest the carrier."""
    return int(np.argmin(np.abs(0.5 * (low + high) - TARGET)))


def pushing(setup, code, vi, vp, supply, pool):
    """Frequency change in MHz per volt of vdd on CODE, vi and vp held, vosc fed by SUPPLY.

    Process, temperature and passives stay at the corner; only vdd moves.
    Both runs go to POOL.
    """
    runs = []
    for vdd in SUPPLY_ENDS:
        moved = copy.copy(setup)
        moved.vdd = vdd
        runs.append(pool.submit(oscillator.survey, moved, [(code, vi, vp)], f"pushing_{supply}_{vdd:g}",
                                supply=supply))
    return lambda: (runs[1].result()[0, 0] - runs[0].result()[0, 0]) / (SUPPLY_ENDS[1] - SUPPLY_ENDS[0]) / 1e6


def window_edges(points, results, centre):
    """{(code, "low" or "high"): frequency} of the points at vi's window edges."""
    edges = {}
    for (code, vi, _), row in zip(points, results):
        if vi != centre:
            edges[(code, "low" if vi < centre else "high")] = row[0]
    return edges


def end_points(centre, rest, edges=END_EDGES):
    """The (code, vi, vp) points of EDGES, each a code and its window edge, run at the temperature ends."""
    offsets = {"low": -WINDOW, "high": WINDOW}
    return [(code, centre + offsets[side], rest) for code, side in edges]


def main():
    setup = spice.Setup("vco")
    centre, rest = setup.vi_centre, setup.vp_rest
    # Only the window's edges bear on the rows, so the centre is run on one code.
    points = [(code, centre + offset, rest) for code in range(16) for offset in (-WINDOW, WINDOW)]
    points.append((MIDDLE_CODE, centre, rest))
    ends = {name: temperature for name, temperature in ENDS.items() if temperature != setup.temp}
    edge_points = end_points(centre, rest)

    # Every run of the bench goes through one pool, the corner's survey first
    # because the pushing runs wait for its nearest code.
    with concurrent.futures.ThreadPoolExecutor(spice.workers()) as pool:
        own = pool.submit(oscillator.survey, setup, points, "vco")
        at_ends = {name: pool.submit(oscillator.survey, setup, edge_points, f"vco_{name}", temperature)
                   for name, temperature in ends.items()}
        starts = pool.submit(oscillator.startup, setup, STARTUP_CODES, "vco_startup")
        results = own.result()
        frequency = results[:-1, 0].reshape(16, 2)
        low, high = frequency[:, 0], frequency[:, 1]

        # SUPPLY PUSHING
        # The top level's feed gives the row. Beside it the same code with vosc
        # on the regulator, on an ideal source and tied to vdd, with vi and vp held
        # at their rest distance below the well at the corner's vdd, so the three
        # differ only in the supply paths.
        code = nearest_code(low, high)
        pushes = {}
        for supply in oscillator.SUPPLIES:
            well = setup.vdd if supply == "vdd" else oscillator.VOSC
            pushes[supply] = pushing(setup, code, well - (oscillator.VOSC - centre),
                                     well - (oscillator.VOSC - rest), supply, pool)
        end_results = {name: run.result() for name, run in at_ends.items()}
        startup = starts.result()
        pushes = {supply: slope() for supply, slope in pushes.items()}

    runs = [(setup.temp, points, results)] + [(ends[name], edge_points, end_results[name]) for name in ends]
    with open(setup.dir / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temperature_c", "code", "vi_v", "vp_v", "frequency_hz", "amplitude_v",
                         "stress_v", "tail_a"])
        for temperature, run_points, run_results in runs:
            for (code_, vi, vp), (hertz, amplitude, stress, tail) in zip(run_points, run_results):
                writer.writerow([setup.corner, f"{temperature:g}", code_, f"{vi:.4f}", f"{vp:.4f}",
                                 f"{hertz:.6e}", f"{amplitude:.4f}", f"{stress:.4f}", f"{tail:.5e}"])

    bands = {setup.temp: oscillator.band(window_edges(points, results, centre))}
    for name in ends:
        bands[ends[name]] = oscillator.band(window_edges(edge_points, end_results[name], centre))
    fmin, fmax, overlap = oscillator.worst_band(bands)
    edges = [i for i, (code_, vi, _) in enumerate(points) if code_ in (0, 15) and vi != centre]

    spice.figure("fmin_ghz", fmin / 1e9)
    spice.figure("fmax_ghz", fmax / 1e9)
    spice.figure("overlap_min_mhz", overlap / 1e6)
    named = {"corner": setup.temp, **ENDS}
    for name, temperature in named.items():
        bottom, top, least = bands[temperature]
        spice.figure(f"fmin_{name}_ghz", bottom / 1e9)
        spice.figure(f"fmax_{name}_ghz", top / 1e9)
        if least is not None:
            spice.figure(f"overlap_{name}_mhz", least / 1e6)
    spice.figure("stress_v", results[edges, 2].max())
    spice.figure("startup_ns", startup.max() * 1e9)
    middle = points.index((MIDDLE_CODE, centre, rest))
    spice.figure("tail_ma", results[middle, 3] * 1e3)
    spice.figure("amplitude_v", results[middle, 1])

    product = oscillator.top_supply()
    spice.figure("pushing_code", code)
    for supply in oscillator.SUPPLIES:
        spice.figure(f"pushing_{supply}_signed_mhz_per_v", pushes[supply])
    spice.figure("pushing_mhz_per_v", abs(pushes[product]))
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        sys.exit(f"vco: {error}")
