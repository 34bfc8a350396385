#!/usr/bin/env python3
"""Write the logic bench's parameter sets, tests/cases/logic_sets.json, from recorded runs."""
import argparse
import csv
import json
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import corners, model, operating  # noqa: E402

OUTPUT = ROOT / "tests" / "cases" / "logic_sets.json"
SPARE = 0.2
MISMATCH = 0.05         # pump up/down mismatch of the architecture's spur budget
WINDOW = 0.2            # vi offsets of the vco bench's points
SPAN = 0.45             # vi span of the sets, past the monitor's trips
KP = 50e6               # small varactor at the divider's rest point, the architecture's figure
KP_SPREAD = 0.2         # the architecture's spread budget on Ip R Kp

# First-cut loop of the architecture
FIRST_CUT = {"ip_a": 320e-6, "ii_a": 24e-6, "reset_s": 150e-12, "r_ohm": 20e3, "cp_f": 0.475e-12,
             "cint_f": 20e-12}

MONITOR = re.compile(r"^(trip_high|release_high|trip_low|release_low)_mv = ([-+0-9.eE]+)$", re.M)


def corner_rows(rows):
    """The rows of a tuning.csv at their corner's own temperature."""
    if not rows or "temperature_c" not in rows[0]:
        return rows
    own = float(corners.lookup(rows[0]["corner"])["temp"])
    return [row for row in rows if float(row["temperature_c"]) == own]


def read_tuning(path):
    """bank_hz, and 1/f^2 against vi offset per code, from a vco bench tuning.csv.

    Only the points at the corner's own temperature are read; a file without a
    temperature column holds no others.
    """
    rows = corner_rows(list(csv.DictReader(open(path))))
    if len(rows) != 48:
        raise ValueError(f"{path}: expected 48 points, found {len(rows)}")
    table = {}
    for row in rows:
        table.setdefault(int(row["code"]), {})[round(float(row["vi_v"]), 4)] = float(row["frequency_hz"])
    bank, polys, slopes = [], [], []
    for code in range(model.CODES):
        points = sorted(table[code].items())
        vi = np.array([p[0] for p in points])
        hertz = np.array([p[1] for p in points])
        centre = vi[1]
        offsets = vi - centre
        if not np.allclose(offsets, [-WINDOW, 0.0, WINDOW], atol=1e-3):
            raise ValueError(f"{path}: code {code} lacks the points at 0 and +-{WINDOW} V")
        inverse = hertz**-2 - hertz[1]**-2
        quadratic, linear_term = np.linalg.solve(
            np.array([[offsets[0]**2, offsets[0]], [offsets[2]**2, offsets[2]]]), inverse[[0, 2]])
        bank.append(hertz[1])
        polys.append([quadratic, linear_term, 0.0])
        slopes.append((hertz[2] - hertz[0]) / (2 * WINDOW))
    return np.array(bank), np.array(polys), float(np.mean(slopes)), centre


def read_monitor(path):
    """Trip and release levels (V) from a log of benches/vi_mon.sp."""
    levels = {name: float(value) / 1e3 for name, value in MONITOR.findall(pathlib.Path(path).read_text())}
    if len(levels) != 4:
        raise ValueError(f"{path}: expected the four trip and release levels, found {sorted(levels)}")
    return levels


def parameter_set(run, corner, vdd, centre, bank, polys, kp, monitor, pump_scale=1.0, mismatch=0.0):
    mid = vdd / 2
    ip = FIRST_CUT["ip_a"] * pump_scale
    ii = FIRST_CUT["ii_a"] * pump_scale
    table = {"bank_hz": [float(f) for f in bank], "vi_poly": [[float(c) for c in p] for p in polys],
             "kp_hz_per_v": kp, "kp_reference_hz": 4.0e9,
             "ip_up_a": ip * (1 + mismatch / 2), "ip_dn_a": ip * (1 - mismatch / 2),
             "ii_up_a": ii * (1 + mismatch / 2), "ii_dn_a": ii * (1 - mismatch / 2),
             "q_p_offset_c": 0.0, "q_i_offset_c": 0.0, "reset_s": FIRST_CUT["reset_s"],
             "r_ohm": FIRST_CUT["r_ohm"], "cp_f": FIRST_CUT["cp_f"], "cint_f": FIRST_CUT["cint_f"],
             "leak_a": 0.0, "v_rest_v": mid, "vi_preset_v": mid,
             "trip_high_v": monitor["trip_high"], "trip_low_v": monitor["trip_low"],
             "release_high_v": monitor["release_high"], "release_low_v": monitor["release_low"],
             "divider_delay_s": 0.0}
    parameters = {"run": run, "corner": corner, "vdd": vdd, "fref_nominal_hz": operating.REFERENCE,
                  "ratio": model.RATIO, "temperatures_c": list(model.TEMPERATURES),
                  "vi_centre_v": centre, "vi_span_v": [centre - SPAN, centre + SPAN],
                  "vi_codes": list(range(model.CODES))}
    for temperature in model.TEMPERATURES:
        parameters[f"{temperature}"] = json.loads(json.dumps(table))
    return model.validate(parameters)


def mean_steps(banks):
    """Mean step (Hz) between adjacent codes of each bank, positive as the frequency falls with the code."""
    return {name: float(np.mean(-np.diff(np.asarray(bank, dtype=float)))) for name, bank in banks.items()}


def scaled(bank, polys, ki, step_scale, ki_target):
    """BANK with its steps scaled about the code nearest 4 GHz, and the vi term scaled to KI_TARGET."""
    anchor = int(np.argmin(np.abs(bank - 4.0e9)))
    return bank[anchor] + step_scale * (bank - bank[anchor]), polys * (ki_target / ki)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "run" / "vco")
    parser.add_argument("--monitor", default=str(ROOT / "build" / "blocks" / "{corner}" / "vi_mon" / "vi_mon.log"),
                        help="log of benches/vi_mon.sp at {corner}, as make CORNER=... vi_mon leaves it")
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--model", type=pathlib.Path, action="append", default=[],
                        help="a parameter file of the model bench, added at both temperature ends")
    args = parser.parse_args()

    table = corners.corners()
    fits = {}
    monitors = {}
    for corner in ("tt", "slow", "fast"):
        fits[corner] = read_tuning(args.runs / corner / "tuning.csv")
        monitors[corner] = read_monitor(args.monitor.format(corner=corner))

    sets = {}
    names = {"tt": "tt", "slow": "hot", "fast": "cold"}
    for corner, name in names.items():
        bank, polys, ki, centre = fits[corner]
        entry = table[corner]
        run = (f"TOMVARA_CORNER={corner} python3 benches/vco.py, benches/vi_mon.sp at {corner}, "
               "the architecture's first-cut loop and Kp")
        sets[name] = {"temperature_c": entry["temp"],
                      "parameters": parameter_set(run, corner, entry["vdd"], centre, bank, polys, KP,
                                                  monitors[corner])}

    steps = mean_steps({c: fits[c][0] for c in fits})
    kis = {c: fits[c][2] for c in fits}
    for name, corner, sign in (("low", "slow", -1), ("high", "fast", 1)):
        bank, polys, ki, centre = fits[corner]
        factor = 1 + sign * SPARE
        pick = min if sign < 0 else max
        extreme = pick(kis.values())
        own_step = steps[corner]
        wide = pick(steps.values())
        bank, polys = scaled(bank, polys, ki, factor * wide / own_step, factor * extreme)
        entry = table[corner]
        mid = entry["vdd"] / 2
        monitor = {}
        for side, direction in (("high", 1), ("low", -1)):
            trip = pick(abs(monitors[c][f"trip_{side}"] - table[c]["vdd"] / 2) for c in fits)
            hysteresis = abs(monitors[corner][f"trip_{side}"] - monitors[corner][f"release_{side}"])
            monitor[f"trip_{side}"] = mid + direction * factor * trip
            monitor[f"release_{side}"] = monitor[f"trip_{side}"] - direction * hysteresis
        run = (f"TOMVARA_CORNER={corner} python3 benches/vco.py and benches/vi_mon.sp at {corner}, bank "
               f"steps, Ki, pump currents and trip distances {factor:.1f} x the corners' "
               f"{'least' if sign < 0 else 'largest'}, Kp {factor:.1f} x the architecture's spread, "
               f"pump up {MISMATCH:.0%} {'below' if sign < 0 else 'above'} down")
        sets[name] = {"temperature_c": entry["temp"],
                      "parameters": parameter_set(run, corner, entry["vdd"], centre, bank, polys,
                                                  factor * (1 + sign * KP_SPREAD) * KP, monitor,
                                                  pump_scale=factor, mismatch=sign * MISMATCH)}

    # Fitted sets of the model bench, one for each temperature end
    for path in args.model:
        parameters = model.load_parameters(path)
        for temperature in (model.TEMPERATURES[0], model.TEMPERATURES[-1]):
            sets[f"{parameters['corner']}_{temperature}"] = {"temperature_c": temperature,
                                                            "parameters": parameters}

    document = {"generated": "generated by tools/logic_params.py from the runs named in each set; "
                             "do not edit", "sets": sets}
    args.out.write_text(json.dumps(document, indent=1) + "\n")
    print(f"wrote {len(sets)} sets to {args.out}")


if __name__ == "__main__":
    main()
