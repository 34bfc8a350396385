#!/usr/bin/env python3
"""Plot the regulator's rejection and loop gain from a run folder of the ldo bench."""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import ldo  # noqa: E402

LOAD_STYLE = {"on": "-", "off": ":"}


def temperatures(folder):
    found = sorted(float(match[1]) for path in folder.glob("ldo_*C_psrr.dat")
                   if (match := re.fullmatch(r"ldo_(-?[\d.]+)C_psrr\.dat", path.name)))
    if not found:
        sys.exit(f"plot_ldo: {folder} holds no ldo_*C_psrr.dat; run the ldo bench first")
    return found


def loop(folder, name, tag):
    frequency, (forward, returned) = ldo.read_complex(folder / f"{name}_voltage_{tag}.dat", 2)
    _, (into_return, _) = ldo.read_complex(folder / f"{name}_current_{tag}.dat", 2)
    return frequency, ldo.middlebrook(ldo.voltage_ratio(forward, returned), ldo.current_ratio(into_return))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default=ROOT / "build/run/ldo/slow", type=pathlib.Path)
    parser.add_argument("--out", default=ROOT / "doc/ldo.png", type=pathlib.Path)
    parser.add_argument("--label", default="", help="the run, for the title (commit and command)")
    args = parser.parse_args()

    figure, (rejection, gain, phase) = plt.subplots(3, 1, figsize=(5.5, 7.2), dpi=80, sharex=True)
    for temperature in temperatures(args.folder):
        name = f"ldo_{temperature:g}C"
        frequency, (transfer,) = ldo.read_complex(args.folder / f"{name}_psrr.dat", 1)
        line, = rejection.semilogx(frequency, ldo.rejection_db(transfer), label=f"{temperature:g} C")
        for tag, style in LOAD_STYLE.items():
            frequency, loop_gain = loop(args.folder, name, tag)
            gain.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), style, color=line.get_color(),
                          label=f"{temperature:g} C, oscillator {tag}")
            phase.semilogx(frequency, 180 + ldo.unwrapped_phase(loop_gain), style, color=line.get_color())

    for limit in (20, 30):
        rejection.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    rejection.axvspan(*ldo.BAND, color="grey", alpha=0.12)
    gain.axhline(0, color="black", linewidth=0.8)
    phase.axhline(45, color="black", linestyle="--", linewidth=0.8)
    rejection.set_ylabel("vdd to vosc rejection (dB)")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("180 + phase (deg)")
    phase.set_ylim(-90, 200)
    phase.set_xlabel("frequency (Hz)")
    rejection.legend(fontsize=7)
    gain.legend(fontsize=6, ncol=2)
    for axes in (rejection, gain, phase):
        axes.grid(alpha=0.3, which="both")
    title = "Regulator with the oscillator as its load"
    rejection.set_title(f"{title}\n{args.label}" if args.label else title, fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
