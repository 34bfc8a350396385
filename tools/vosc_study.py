#!/usr/bin/env python3
"""Varactor bias with the tank's wells on vosc: small-signal C-V and the oscillator's tuning.

Writes doc/vosc_bias.md. Run from the repository with the extraction built.
"""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import corners, oscillator, spice  # noqa: E402

PROCESSES = {"tt": "tt", "slow": "ss", "fast": "ff"}
TEMPERATURES = (-40, 27, 125)
GATES = np.round(np.arange(0.2, 1.501, 0.05), 3)
TUNING = np.round(np.arange(0.4, 1.301, 0.1), 3)
CODE = 8
LENGTHS = (0.15, 0.5, 1.0)   # um, one side of the large varactor at its own fingers
OUTPUTS = np.round(np.arange(0.1, 1.001, 0.05), 3)   # V, the pump's output
REFERENCES = {"proportional": 44e-6, "integral": 3e-6}   # A, ib_cpp and ib_cpi
SLOPES = (0.0, -0.75e-3, -1.5e-3, -2.5e-3)   # V/K of vosc about 27 C
VI_REST = 0.60    # V, vi held here while vosc moves
VP_REST = 0.55    # V, vp held here while vosc moves
VOSC = oscillator.VOSC
OUT = ROOT / "doc" / "vosc_bias.md"
WORK = ROOT / "build" / "run" / "vosc_study"


def prepare(name, corner, **overrides):
    """A run folder with the corner's header and the kit's ngspice settings; the corner's entry."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.SPICEINIT)
    return folder, corners.write_header(folder / "header.spice", corner, **overrides)


def run_deck(folder, name, text):
    """Run TEXT as NAME in FOLDER with ngspice and return its standard output."""
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"{folder / name}: ngspice exited with {done.returncode}")
    return done.stdout


def cv_rows(log, folder):
    """The (gate, large C, small C) rows a C-V deck echoed, one per gate level."""
    rows = [tuple(float(x) for x in match) for match in re.findall(r"^cv (\S+) (\S+) (\S+)$", log, flags=re.M)]
    if len(rows) != GATES.size:
        raise SystemExit(f"{folder}: {len(rows)} of {GATES.size} C-V points")
    return np.array(rows)


def cv_deck(header, vdd, well):
    """Large and small varactor C (fF, both sides) at 100 MHz against their gate, wells at WELL."""
    lines = ["Varactor C-V with the wells on one level\n", f".include {header}\n",
             f".include {WORK / 'cells.spice'}\n",
             f"vdd vdd 0 {vdd}\nvwell well 0 {well}\nvlow low 0 0\nvmid mid 0 {vdd / 2}\n",
             "vlarge large 0 dc 0.9 ac 1\nxlarge vdd 0 well well mid large low low low low well vco_tank\n",
             "vsmall small 0 dc 0.9 ac 1\nxsmall vdd 0 well well small mid low low low low well vco_tank\n",
             ".control\nset num_threads=1\n"]
    for gate in GATES:
        lines += [f"alter vlarge dc = {gate}\n", f"alter vsmall dc = {gate}\n", "ac lin 1 100meg 100meg\n",
                  "let large = -imag(i(vlarge)) / (2 * pi * 100e6) * 1e15\n",
                  "let small = -imag(i(vsmall)) / (2 * pi * 100e6) * 1e15\n",
                  f'echo "cv {gate} $&large $&small"\n', "destroy all\n"]
    lines += [".endc\n.end\n"]
    return "".join(lines)


def cv_run(corner, temperature, well_name):
    folder, entry = prepare(f"cv_{corner}_{temperature}_{well_name}", corner, process=PROCESSES[corner],
                            temp=temperature)
    vdd = entry["vdd"]
    well = vdd if well_name == "vdd" else VOSC
    log = run_deck(folder, "cv.sp", cv_deck(folder / "header.spice", vdd, well))
    return corner, temperature, well_name, vdd, well, cv_rows(log, folder)


def length_run(length):
    """One side of the large varactor at LENGTH, well on vosc, tt and 27 C: (gate, C fF) rows."""
    folder, _ = prepare(f"length_{length:g}", "tt")
    lines = [f"Varactor C-V at L {length:g} um\n", f".include {folder / 'header.spice'}\n",
             f"vwell well 0 {VOSC}\nvgate gate 0 dc 0.9 ac 1\n",
             "xvar well gate well well sky130_fd_pr__pfet_01v8 w=144 l={length} nf=32 "
             "ad=41.76 as=41.76 pd=306.6 ps=306.6\n".format(length=length),
             ".control\nset num_threads=1\n"]
    for gate in GATES:
        lines += [f"alter vgate dc = {gate}\n", "ac lin 1 100meg 100meg\n",
                  "let c = -imag(i(vgate)) / (2 * pi * 100e6) * 1e15\n", f'echo "cv {gate} $&c $&c"\n',
                  "destroy all\n"]
    lines += [".endc\n.end\n"]
    log = run_deck(folder, "cv.sp", "".join(lines))
    return length, cv_rows(log, folder)


def pump_run(corner, pump):
    """The pump cell's up and down currents (uA) against its output, as the cp block deck drives it."""
    folder, entry = prepare(f"pump_{pump}_{corner}", corner)
    vdd = entry["vdd"]
    deck = (ROOT / "benches" / "cp.sp").read_text()
    head = deck[:deck.index(".control")].replace(".include cells.spice", f".include {WORK / 'cells.spice'}")
    if "Ireference mirror 0 44u" not in head:
        raise SystemExit("benches/cp.sp: expected Ireference mirror 0 44u")
    head = head.replace("Ireference mirror 0 44u", f"Ireference mirror 0 {REFERENCES[pump]:g}")
    lines = [head, ".control\nset num_threads=1\n"]
    for level in OUTPUTS:
        lines += [f"alter vout dc = {level}\n",
                  f"alter vup dc = {vdd}\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = {vdd}\nop\n",
                  "let up = 1e6 * i(vout)\n", 'echo "up $&up"\n',
                  f"alter vup dc = 0\nalter vupb dc = {vdd}\nalter vdn dc = {vdd}\nalter vdnb dc = 0\nop\n",
                  "let dn = -1e6 * i(vout)\n", f'echo "pump {level} $&dn"\n', "destroy all\n"]
    lines += [".endc\n.end\n"]
    log = run_deck(folder, "pump.sp", "".join(lines))
    ups = re.findall(r"^up (\S+)$", log, flags=re.M)
    downs = re.findall(r"^pump (\S+) (\S+)$", log, flags=re.M)
    rows = [(float(level), float(up), float(down)) for up, (level, down) in zip(ups, downs)]
    if len(ups) != OUTPUTS.size or len(rows) != OUTPUTS.size:
        raise SystemExit(f"{folder}: {len(rows)} of {OUTPUTS.size} pump points")
    return corner, pump, vdd, np.array(rows)


def edge(rows):
    """Gate level of the steepest fall of the large varactor's C, and that slope in fF/V."""
    gate, large = rows[:, 0], rows[:, 1]
    slope = np.gradient(large, gate)
    index = int(np.argmin(slope))
    return gate[index], slope[index]


def at(rows, column, level):
    gate = rows[:, 0]
    slope = np.gradient(rows[:, column], gate)
    return float(np.interp(level, gate, rows[:, column])), float(np.interp(level, gate, slope))


def tuning_run(corner, supply):
    os.environ["TOMVARA_CORNER"] = corner
    setup = spice.Setup(f"vosc_study_{supply}")
    points = [(CODE, vi, setup.vdd / 2) for vi in TUNING]
    result = oscillator.survey(setup, points, f"tuning_{supply}", supply=supply)
    return corner, supply, setup.vdd, result[:, 0]


def drift_run(corner, slope, temperature):
    """Frequency on CODE with vi and vp held under an ideal vosc that moves SLOPE V/K from 27 C."""
    os.environ["TOMVARA_CORNER"] = corner
    setup = spice.Setup(f"vosc_study_drift_{slope * 1e3:g}_{temperature:g}")
    level = VOSC + slope * (temperature - 27)
    # The ideal feed is oscillator.VOSC, so it is moved for this run alone and put back,
    # since the pool's worker goes on to other runs.
    oscillator.VOSC = level
    try:
        result = oscillator.survey(setup, [(CODE, VI_REST, VP_REST)], f"drift_{temperature:g}", temperature,
                                   supply="ideal")
    finally:
        oscillator.VOSC = VOSC
    return corner, slope, temperature, level, result[0]


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "cells.spice").write_text("".join(
        path.read_text() + "\n" for path in spice.leaf_cells()))
    workers = len(os.sched_getaffinity(0))
    jobs = [(c, t, w) for c in PROCESSES for t in TEMPERATURES for w in ("vdd", "vosc")]
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        cv = list(pool.map(cv_run, *zip(*jobs)))
        tuning = list(pool.map(tuning_run, *zip(*[(c, s) for c in PROCESSES for s in ("vdd", "ideal")])))
        lengths = list(pool.map(length_run, LENGTHS))
        drifts = list(pool.map(drift_run, *zip(*[(c, slope, t) for c in PROCESSES for slope in SLOPES
                                                  for t in (-40, 125)])))
        pumps = list(pool.map(pump_run, *zip(*[(c, p) for p in REFERENCES for c in PROCESSES])))

    lines = ["# Varactor bias with the wells on vosc\n",
             "Generated by tools/vosc_study.py; the tables are its run.\n",
             f"The tank's wells sit on the coil's centre tap. Today that is vdd, and vi and vp rest at vdd/2. "
             f"On the regulator the wells sit at vosc ({VOSC} V). The first table is the schematic "
             "tank's small-signal capacitance at 100 MHz, both sides, against the gate, at each corner's process, "
             "supply and passives and at three temperatures. The edge is the gate level of the large varactor's "
             "steepest fall.\n",
             "| Corner | Temp (C) | Well | Edge (V) | Slope at edge (fF/V) | Large C at vdd/2 (fF) | "
             "Large slope at vdd/2 (fF/V) | Small slope at vdd/2 (fF/V) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, temperature, well_name, vdd, well, rows in cv:
        gate, slope = edge(rows)
        c_mid, s_mid = at(rows, 1, vdd / 2)
        _, s_small = at(rows, 2, vdd / 2)
        lines.append(f"| {corner} | {temperature} | {well_name} ({well:.2f} V) | {gate:.2f} | {slope:.0f} | "
                     f"{c_mid:.0f} | {s_mid:.0f} | {s_small:.0f} |")
    lines += ["", f"The second table is the oscillator on transistors (extracted tank, code {CODE}, vp at vdd/2) "
              "against vi, with the centre tap on vdd and on an ideal vosc, at each corner.\n",
              "| Corner | Centre tap | " + " | ".join(f"{vi:.1f} V" for vi in TUNING) + " |",
              "|---|---|" + "---|" * TUNING.size]
    for corner, supply, vdd, hertz in tuning:
        lines.append(f"| {corner} | {supply} | " + " | ".join(f"{f / 1e9:.3f}" for f in hertz) + " |")
    lines.append("")
    lines.append("Frequencies in GHz.\n")
    lines += [f"The third table is one side of the large varactor (W 144 um, 32 fingers) at other lengths, "
              f"well on vosc, tt and 27 C.\n",
              "| L (um) | Edge (V) | Slope at edge (fF/V) | C at 0.2 V (fF) | Least C (fF) | Ratio |",
              "|---|---|---|---|---|---|"]
    for length, rows in lengths:
        gate, slope = edge(rows)
        lines.append(f"| {length:g} | {gate:.2f} | {slope:.0f} | {rows[0, 1]:.0f} | {rows[:, 1].min():.0f} | "
                     f"{rows[0, 1] / rows[:, 1].min():.2f} |")
    lines.append("")
    lines += [f"The drift table holds vi at {VI_REST} V and vp at {VP_REST} V under an ideal vosc that moves with "
              f"temperature about {VOSC} V at 27 C, on code {CODE}, at each corner's process, supply and "
              "passives. A falling vosc brings the wells toward the gates as the varactors' threshold falls. "
              "The drift is the frequency at 125 C less that at -40 C.\n",
              "| Corner | vosc slope (mV/K) | vosc at -40 / 125 C (V) | f at -40 C (GHz) | f at 125 C (GHz) | Drift (MHz) | "
              "Amplitude at -40 / 125 C (V) | Tail at -40 / 125 C (mA) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in PROCESSES:
        for slope in SLOPES:
            found = {t: (level, run) for c, s_, t, level, run in drifts if c == corner and s_ == slope}
            cold, hot = found[-40][1], found[125][1]
            lines.append(f"| {corner} | {slope * 1e3:g} | {found[-40][0]:.3f} / {found[125][0]:.3f} | "
                         f"{cold[0] / 1e9:.4f} | {hot[0] / 1e9:.4f} | {(hot[0] - cold[0]) / 1e6:.1f} | "
                         f"{cold[1]:.3f} / {hot[1]:.3f} | {cold[3] * 1e3:.2f} / {hot[3] * 1e3:.2f} |")
    lines.append("")
    lines += ["The last tables are the pump cell's down current against its output, driven as in the cp block deck "
              "at each pump's reference (44 uA for the proportional pump, 3 uA for the integral pump), with its up current "
              "at the same output beside it. The sink is the one that limits a window moved down.\n"]
    for pump in REFERENCES:
        rows_of = [(corner, rows) for corner, name, _, rows in pumps if name == pump]
        lines += [f"The {pump} pump, {REFERENCES[pump] * 1e6:g} uA reference:\n",
                  "| Output (V) | " + " | ".join(f"{corner} dn / up (uA)" for corner, _ in rows_of) + " |",
                  "|---|" + "---|" * len(rows_of)]
        for index, level in enumerate(OUTPUTS):
            lines.append(f"| {level:.2f} | " + " | ".join(
                f"{rows[index, 2]:.2f} / {rows[index, 1]:.2f}" for _, rows in rows_of) + " |")
        lines.append("")
    OUT.write_text("\n".join(lines))
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
