#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import oscillator, spice  # noqa: E402

# Cells of the conductance deck around the tank, from the repository
AROUND = ["coil", "vco_tail", "bias", "cml_div2", "lf_prop", "lf_int", "bank_drv"]


def tank_netlist():
    """The extracted tank: signoff's under sign-off, else the last `signoff extract`."""
    if "SIGNOFF_NETLIST" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    path = ROOT / "build" / "extracted" / "vco_tank.spice"
    if not path.exists():
        raise OSError(f"{path} is missing: run signoff extract signoff/tank.toml vco_tank first")
    return path


def main():
    setup = spice.Setup("tank")
    parts = [tank_netlist().read_text()]
    parts += [(ROOT / "cells" / f"{name}.spice").read_text() for name in AROUND]
    setup.netlist = setup.dir / "tank_cells.spice"
    setup.netlist.write_text("\n".join(parts) + "\n")

    table = oscillator.conductance_ratios(setup, name="tank")
    np.savetxt(setup.dir / "ratio.csv", table, delimiter=",", fmt="%.4f",
               header="rows are codes 0 to 15, columns 3.5 to 4.5 GHz in 50 MHz steps")
    spice.figure("gm_ratio_min", table.min())
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError) as error:
        sys.exit(f"tank: {error}")
