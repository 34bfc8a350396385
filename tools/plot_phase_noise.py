#!/usr/bin/env python3
"""Plot the closed-loop phase noise by source and the oscillator's open-loop curve from noise_spectra.csv.

doc/phase_noise.png comes from the model bench run alone at tt with the drawn
tank's extraction: TOMVARA_CORNER=tt python3 benches/model.py, then this
script on its build/run/model/tt/noise_spectra.csv.
"""
import argparse
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

LABELS = {
    "pair": "cross pair", "tail_flicker": "tail device, flicker", "tail_thermal": "tail device, thermal",
    "tail_filter": "tail gate filter", "tail_reference": "tail reference diode",
    "tail_switches": "tail enable and bypass", "tail_bias": "bias cell via tail", "bank": "bank switches",
    "varactors": "varactors", "coil": "coil loss", "regulator": "regulator (vosc)",
    "oscillator_other": "oscillator, other",
    "pump_p": "proportional pump", "pump_i": "integral pump", "bias": "bias cell via pumps",
    "filter_r": "filter resistor", "filter_int": "integral node", "loop_other": "loop, other",
    "reference": "reference floor", "dividers_pfd": "dividers and PFD",
}
SHOWN_ABOVE = -190      # dBc/Hz; sources that never reach this are left off


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", nargs="?", default=ROOT / "build/run/model/tt/noise_spectra.csv",
                        type=pathlib.Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", default="extracted tank")
    parser.add_argument("--out", default=ROOT / "doc/phase_noise.png", type=pathlib.Path)
    args = parser.parse_args()

    with open(args.csv) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{args.csv}: no rows")
    columns = {name: [float(row[name]) for row in rows] for name in rows[0]}
    offsets = columns.pop("frequency_hz")
    total = columns.pop("total")
    open_loop = columns.pop("oscillator_open_loop")

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    colours = plt.get_cmap("tab10")
    shown = [(name, values) for name, values in columns.items() if max(values) > SHOWN_ABOVE]
    for index, (name, values) in enumerate(shown):
        axes.semilogx(offsets, values, linewidth=1, color=colours(index % 10),
                      linestyle="-" if index < 10 else ":", label=LABELS.get(name, name))
    axes.semilogx(offsets, total, color="black", linewidth=2, label="total, closed loop")
    axes.semilogx(offsets, open_loop, color="black", linestyle="--", linewidth=1,
                  label="oscillator alone, open loop")
    axes.set_ylim(-180, max(max(total), max(open_loop[len(open_loop) // 4:])) + 10)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, estimate from the model bench at {args.corner}\n"
                   f"TOMVARA_CORNER={args.corner} python3 benches/model.py ({args.cells})", fontsize=9)
    axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
