#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import oscillator, spice  # noqa: E402


def main():
    setup = spice.Setup("gm")
    table = oscillator.conductance_ratios(setup)
    np.savetxt(setup.dir / "ratio.csv", table, delimiter=",", fmt="%.4f",
               header="rows are codes 0 to 15, columns 3.5 to 4.5 GHz in 50 MHz steps")
    spice.figure("ratio_min", table.min())
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError) as error:
        sys.exit(f"gm: {error}")
