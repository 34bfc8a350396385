"""CPU cost of the whole transistor loop: a 20 ns slice at one corner.

Prints the accepted time steps, CPU seconds and milliseconds a step, and the
projected CPU time of a 2.5 us settling run at the same cost a step.
"""
import os
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import cycles  # noqa: E402
from tomvara import spice  # noqa: E402

SLICE = 20e-9
SETTLING = 2.5e-6


def main():
    os.environ.setdefault("TOMVARA_CORNER", "tt")
    setup = spice.Setup("loop_cost")
    fit = {"code": 8}
    deck = cycles.circuit(setup, fit, setup.vi_centre) + (
        f"\n.control\nset num_threads=1\ntran 2p {SLICE:.6e} 0 5p\nrusage tranpoints\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(setup, "slice", deck)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    found = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    if not found:
        raise spice.SimulationError("ngspice did not report its time points")
    points = int(found.group(1))
    per_step = seconds / points
    print(f"slice {SLICE * 1e9:.0f} ns at {setup.corner}: {points} steps, {seconds:.1f} s CPU, "
          f"{per_step * 1e3:.2f} ms a step")
    print(f"2.5 us at the same step density: {per_step * points * SETTLING / SLICE / 60:.0f} min")


if __name__ == "__main__":
    main()
