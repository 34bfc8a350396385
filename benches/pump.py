#!/usr/bin/env python3
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import linear, operating, oscillator, pumps, spice  # noqa: E402
from tomvara.measure import MeasureError  # noqa: E402

TARGET = 4e9
FIRST_CODES = (8, 9)
GAIN_STEP = 0.05           # control step for Kp and Ki, V
CYCLES = 8
SPUR_CYCLES = 4
SETTLED = 0.5e-3           # vp must repeat within this over the spur cycles, V

# The spur runs take a charge tolerance of 1e-16 C, a hundredth of ngspice's
# default, against 1e-18 C for the probe and the search: their spur moved by
# 0.03 dB at most at tt, slow, fast and five samples, at about half the CPU time.
# The probe and the search keep 1e-18 C, because vp's offset and the settling
# undershoot follow their charges closely: at 1e-16 C the undershoot moved by
# 1.8 % at slow sample 1 and vp's offset by 2.8 % at fast sample 1.
CHARGE_TOLERANCE = 1e-16

# Start of the settling run (bench loop): fb 300 ps behind ref, oscillator 2 MHz high
SETTLING_PHASE = 300e-12
SETTLING_FREQUENCY = 2e6
SETTLING_CYCLES = 320


def gains(setup):
    """Code nearest TARGET with both controls at rest, its frequency, Kp and Ki (Hz/V).

    Two neighbouring codes give the local bank step, which picks the code.
    """
    mid, rest = setup.vi_centre, setup.vp_rest
    first = oscillator.measure(setup, [(code, mid, rest) for code in FIRST_CODES], "pump_codes")
    step = (first[0] - first[1]) / (FIRST_CODES[1] - FIRST_CODES[0])
    if not step > 0:
        raise spice.SimulationError(f"frequency does not fall from code {FIRST_CODES[0]} "
                                    f"to {FIRST_CODES[1]}")
    code = int(np.clip(np.rint(FIRST_CODES[0] + (first[0] - TARGET) / step), 0, 15))
    known = dict(zip(FIRST_CODES, first))
    points = [(code, mid + GAIN_STEP, rest), (code, mid, rest + GAIN_STEP)]
    if code not in known:
        points.insert(0, (code, mid, rest))
    values = oscillator.measure(setup, points, "pump_gains")
    centre = known.get(code, values[0])
    return code, float(centre), (values[-1] - centre) / GAIN_STEP, (values[-2] - centre) / GAIN_STEP


def main():
    setup = spice.Setup("pump")
    code, centre, kp, ki = gains(setup)
    if not (kp > 0 and ki > 0):
        raise spice.SimulationError(f"tuning gains must be positive: Kp {kp:.3g}, Ki {ki:.3g} Hz/V")

    zero, residual, search, filters, slope, probe, seeds = pumps.locate_zero(setup, "pump")

    # vp starts at its mean for the proportional pump's net charge at that offset
    proportional = float(search["charge_p"][-1])
    vp_start = filters["v_rest_v"] + filters["r_ohm"] * proportional * operating.REFERENCE
    spur_start = vp_start
    run = pumps.run_offsets(setup, [zero] * CYCLES, "pump_spur", vp=spur_start, seeds=seeds,
                            charge_tolerance=CHARGE_TOLERANCE)
    edges = run["stops"][-SPUR_CYCLES - 1:]
    if np.ptp(np.interp(edges, run["time"], run["vp"])) > SETTLED:
        # The start misses vp's settled level by up to 2 mV, since the
        # proportional pump's charge follows vp. A run left drifting is run
        # once more from the level vp had at the same point of its last cycle.
        spur_start = float(np.interp((CYCLES - 1) * pumps.period(), run["time"], run["vp"]))
        run = pumps.run_offsets(setup, [zero] * CYCLES, "pump_spur_again", vp=spur_start, seeds=seeds,
                                charge_tolerance=CHARGE_TOLERANCE)
    time = run["time"]
    levels = np.interp(edges, time, run["vp"])
    if np.ptp(levels) > SETTLED:
        raise spice.SimulationError(f"vp has not settled over the spur cycles ({np.ptp(levels) * 1e3:.2f} mV)")
    drift = float(run["charge_i"][-1])
    if abs(drift) > 2 * pumps.SEARCH_TOLERANCE * slope:
        raise spice.SimulationError(f"the integral charge moved to {drift:.3g} C over the spur run")
    keep = time <= edges[-1]
    spur = pumps.spur(time[keep], run["vp"][keep], run["vi"][keep], kp, ki, operating.REFERENCE, SPUR_CYCLES)

    # linear loop from the settling run's start, with the gains near zero offset
    probe_slope = (probe["charge_p"][0] - probe["charge_p"][1]) / pumps.PROBE
    loop = linear.Loop(ip=probe_slope, r=filters["r_ohm"], cp=filters["cp_f"], kp=kp, ii=slope,
                       cint=filters["cint_f"], ki=ki, n=32, period=pumps.period())
    undershoot = {}
    for key, (offset, charge) in {"offsets": (zero, proportional), "none": (0.0, 0.0)}.items():
        _, error = pumps.settling(loop, offset, charge, SETTLING_PHASE, SETTLING_FREQUENCY,
                                  SETTLING_CYCLES)
        undershoot[key] = float(error.min())

    record = {"corner": setup.corner, "code": code, "centre_hz": centre, "kp_hz_per_v": kp,
              "ki_hz_per_v": ki, "zero_charge_s": zero, "zero_residual_c": residual,
              "proportional_charge_c": proportional, **filters,
              "probe_charge_p_c": probe["charge_p"].tolist(), "probe_charge_i_c": probe["charge_i"].tolist(),
              "settling_undershoot_s": undershoot, "spur_vp_start_v": spur_start,
              "spur_charge_i_c": run["charge_i"].tolist(), "spur_charge_p_c": run["charge_p"].tolist()}
    (setup.dir / "pump.json").write_text(json.dumps(record, indent=1))

    spice.figure("spur_dbc", spur)
    spice.figure("static_phase_error_ps", abs(zero) * 1e12)
    spice.figure("zero_charge_ps", zero * 1e12)
    spice.figure("kp_mhz_per_v", kp / 1e6)
    spice.figure("ki_mhz_per_v", ki / 1e6)
    spice.figure("code", code)
    spice.figure("vp_offset_mv", (vp_start - filters["v_rest_v"]) * 1e3)
    spice.figure("settling_undershoot_ps", undershoot["offsets"] * 1e12)
    spice.figure("settling_undershoot_no_offset_ps", undershoot["none"] * 1e12)
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError, ValueError) as error:
        sys.exit(f"pump: {error}")
