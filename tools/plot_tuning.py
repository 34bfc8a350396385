#!/usr/bin/env python3
"""Plot frequency against vi for every bank code from the vco bench's tuning.csv."""
import argparse
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", nargs="?", default=ROOT / "build/run/vco/tt/tuning.csv", type=pathlib.Path)
    parser.add_argument("--out", default=ROOT / "doc/tuning.png", type=pathlib.Path)
    args = parser.parse_args()

    curves = {}
    with open(args.csv) as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["code"]), []).append(
                (float(row["vi_v"]), float(row["frequency_hz"]) / 1e9))
            corner = row["corner"]

    figure, axes = plt.subplots(figsize=(5.5, 4.2), dpi=90)
    for code, points in sorted(curves.items()):
        vi, frequency = zip(*sorted(points))
        axes.plot(vi, frequency, marker=".", linewidth=1, label=str(code))
    for limit in (3.9, 4.1):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vi (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning per bank code, vp at its rest point\n"
                   f"TOMVARA_CORNER={corner} python3 benches/vco.py (extracted tank)", fontsize=9)
    axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
