"""Lock transient of the settling run beside the model started the same way.

Usage: plot_lock.py RUN_FOLDER OUTPUT_PNG, where RUN_FOLDER holds the loop
bench's fit.json, phase_error.csv and model_phase_error.csv.
"""
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(path):
    edges, errors = np.loadtxt(path, delimiter=",", skiprows=1, unpack=True, ndmin=2)
    if edges.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError(f"{path}: no phase-error trace")
    return edges, errors


def main(folder, output):
    folder = pathlib.Path(folder)
    fit = json.loads((folder / "fit.json").read_text())
    edges, errors = read(folder / "phase_error.csv")
    model_edges, predicted = read(folder / "model_phase_error.csv")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot((edges - edges[0]) * 1e6, errors * 1e12, ".", markersize=3,
              label="settling run (transistor pumps, behavioural oscillator and dividers)")
    axis.plot((model_edges - edges[0]) * 1e6, predicted * 1e12, "-", linewidth=1,
              label="phase-domain model, same start, code and fit")
    axis.axhspan(-25, 25, color="0.9", label="specification's hold limit")
    axis.set_xlabel("time from the first reference edge (us)")
    axis.set_ylabel("fb minus ref (ps)")
    axis.set_title(f"Lock transient at tt, bank code {fit['code']}, extracted tank (make lock)", fontsize=10)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
