#!/usr/bin/env python3
"""Plot frequency against vi for every bank code from the vco bench's tuning.csv.

The curves are the corner's own temperature. The points the bench ran at the
temperature ends are markers in their code's colour.
"""
import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import corners  # noqa: E402

MARKERS = {-40: "v", 125: "^"}


def read_curves(path):
    """The corner, its temperature (C), and {temperature: {code: [(vi, GHz)]}} of a tuning.csv.

    A file without a temperature column is the corner's temperature throughout.
    """
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no points")
    corner = rows[0]["corner"]
    own = float(corners.lookup(corner)["temp"])
    curves = {}
    for row in rows:
        temperature = float(row.get("temperature_c") or own)
        curves.setdefault(temperature, {}).setdefault(int(row["code"]), []).append(
            (float(row["vi_v"]), float(row["frequency_hz"]) / 1e9))
    return corner, own, curves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", nargs="?", default=ROOT / "build/run/vco/tt/tuning.csv", type=pathlib.Path)
    parser.add_argument("--out", default=ROOT / "doc/tuning.png", type=pathlib.Path)
    args = parser.parse_args()

    corner, own, curves = read_curves(args.csv)

    figure, axes = plt.subplots(figsize=(5.5, 4.2), dpi=90)
    colours = {}
    for code, points in sorted(curves.get(own, {}).items()):
        vi, frequency = zip(*sorted(points))
        colours[code] = axes.plot(vi, frequency, marker=".", linewidth=1, label=str(code))[0].get_color()
    ends = sorted(temperature for temperature in curves if temperature != own)
    for temperature in ends:
        for code, points in sorted(curves[temperature].items()):
            vi, frequency = zip(*sorted(points))
            axes.plot(vi, frequency, linestyle="none", marker=MARKERS.get(temperature, "x"), markersize=4,
                      color=colours.get(code, "grey"))
    at_ends = (", markers at " + " and ".join(f"{t:g}" for t in ends) + " C") if ends else ""
    for limit in (3.9, 4.1):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vi (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning per bank code, vp at its rest point, {own:g} C{at_ends}\n"
                   f"TOMVARA_CORNER={corner} python3 benches/vco.py (extracted tank)", fontsize=9)
    axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
