#!/usr/bin/env python3
import copy
import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import oscillator, spice  # noqa: E402
from tomvara.measure import MeasureError  # noqa: E402

WINDOW = 0.2
STARTUP_CODES = (0, 15)    # end codes of the bank
MIDDLE_CODE = 8            # tail current and amplitude with both controls at rest
SUPPLY_ENDS = (1.71, 1.89)  # V, the specification's supply range
TARGET = 4e9


def nearest_code(low, high):
    """The code whose window centre is nearest the carrier."""
    return int(np.argmin(np.abs(0.5 * (low + high) - TARGET)))


def pushing(setup, code, vi, vp, supply):
    """Frequency change in MHz per volt of vdd on CODE, vi and vp held, vosc fed by SUPPLY.

    Process, temperature and passives stay at the corner; only vdd moves.
    """
    hertz = []
    for vdd in SUPPLY_ENDS:
        moved = copy.copy(setup)
        moved.vdd = vdd
        run = oscillator.survey(moved, [(code, vi, vp)], f"pushing_{supply}_{vdd:g}", supply=supply)
        hertz.append(run[0, 0])
    return (hertz[1] - hertz[0]) / (SUPPLY_ENDS[1] - SUPPLY_ENDS[0]) / 1e6


def main():
    setup = spice.Setup("vco")
    centre, rest = setup.vi_centre, setup.vp_rest
    # Only the window's edges bear on the rows, so the centre is run on one code.
    points = [(code, centre + offset, rest) for code in range(16) for offset in (-WINDOW, WINDOW)]
    points.append((MIDDLE_CODE, centre, rest))
    results = oscillator.survey(setup, points, "vco")

    with open(setup.dir / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "vi_v", "vp_v", "frequency_hz", "amplitude_v", "stress_v", "tail_a"])
        for (code, vi, vp), (hertz, amplitude, stress, tail) in zip(points, results):
            writer.writerow([setup.corner, code, f"{vi:.4f}", f"{vp:.4f}", f"{hertz:.6e}",
                             f"{amplitude:.4f}", f"{stress:.4f}", f"{tail:.5e}"])

    frequency = results[:-1, 0].reshape(16, 2)
    low, high = frequency[:, 0], frequency[:, 1]
    if np.any(high <= low):
        raise spice.SimulationError("frequency does not rise with vi at every code")
    overlap = high[1:] - low[:-1]
    edges = [i for i, (code, vi, _) in enumerate(points) if code in (0, 15) and vi != centre]

    spice.figure("fmin_ghz", low.min() / 1e9)
    spice.figure("fmax_ghz", high.max() / 1e9)
    spice.figure("overlap_min_mhz", overlap.min() / 1e6)
    spice.figure("stress_v", results[edges, 2].max())
    spice.figure("startup_ns", oscillator.startup(setup, STARTUP_CODES, "vco_startup").max() * 1e9)
    middle = points.index((MIDDLE_CODE, centre, rest))
    spice.figure("tail_ma", results[middle, 3] * 1e3)
    spice.figure("amplitude_v", results[middle, 1])

    # SUPPLY PUSHING
    # The top level's feed gives the row. Beside it the same code with vosc
    # on the regulator, on an ideal source and tied to vdd, with vi and vp held
    # at their rest distance below the well at the corner's vdd, so the three
    # differ only in the supply paths.
    code = nearest_code(low, high)
    product = oscillator.top_supply()
    spice.figure("pushing_code", code)
    pushes = {}
    for supply in oscillator.SUPPLIES:
        well = setup.vdd if supply == "vdd" else oscillator.VOSC
        pushes[supply] = pushing(setup, code, well - (oscillator.VOSC - centre),
                                 well - (oscillator.VOSC - rest), supply)
        spice.figure(f"pushing_{supply}_signed_mhz_per_v", pushes[supply])
    spice.figure("pushing_mhz_per_v", abs(pushes[product]))
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError) as error:
        sys.exit(f"vco: {error}")
