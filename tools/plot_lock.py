"""Lock transient of the settling run beside the linear loop's prediction.

Usage: plot_lock.py RUN_FOLDER OUTPUT_PNG, where RUN_FOLDER holds the loop
bench's fit.json and phase_error.csv.
"""
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import linear  # noqa: E402

def main(folder, output):
    folder = pathlib.Path(folder)
    fit = json.loads((folder / "fit.json").read_text())
    edges, errors = np.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1, unpack=True)
    loop = linear.Loop(ip=linear.FIRST_CUT.ip, r=linear.FIRST_CUT.r, cp=linear.FIRST_CUT.cp,
                       kp=fit["kp_hz_per_v"], ii=linear.FIRST_CUT.ii, cint=linear.FIRST_CUT.cint,
                       ki=fit["ki_hz_per_v"], n=linear.FIRST_CUT.n, period=linear.FIRST_CUT.period)
    time, predicted = linear.step_response(loop, fit["phase_offset_s"], fit["preset_offset_hz"], edges.size)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot((edges - edges[0]) * 1e6, errors * 1e12, ".", markersize=3,
              label="settling run (transistor pumps, fitted oscillator)")
    axis.plot(time * 1e6, predicted * 1e12, "-", linewidth=1,
              label=f"linear loop, Kp {loop.kp / 1e6:.0f} MHz/V, Ki {loop.ki / 1e6:.0f} MHz/V")
    axis.axhspan(-25, 25, color="0.9", label="specification's hold limit")
    axis.set_xlabel("time from the first reference edge (us)")
    axis.set_ylabel("fb minus ref (ps)")
    axis.set_title(f"Lock transient at tt, bank code {fit['code']} (make lock)", fontsize=10)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
