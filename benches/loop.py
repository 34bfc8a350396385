"""Settling run of the closed loop at one corner (signoff bench `loop`)."""
import concurrent.futures
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import dividers, fits, measure, model, monitor, operating, pumps, spice  # noqa: E402

REFERENCE = operating.REFERENCE
RATIO = operating.RATIO
PRESET_OFFSET = 2e6        # preset frequency error, the most the fit is trusted to
PHASE_OFFSET = 300e-12     # fb lags ref at the start
CYCLES = 320               # reference cycles in the settling run
HOLD_CYCLES = 32
STEP = 10e-12
# Most points sit at the largest step between edges. At 100 ps against 20 ps the
# hold error moved 0.10 ps at most and the model error 0.10 points at tt, slow
# and fast, for about 30 % less CPU time.
MAX_STEP = 100e-12
COMPARISON_ORDER = 7       # 1/f^2 polynomial standing in for the settling run's quintic


def characterise(setup):
    # The pumps, monitor and divider chain do not depend on the oscillator's fit,
    # so they run beside it when a second CPU is free.
    target = RATIO * REFERENCE
    if spice.workers() > 1:
        with concurrent.futures.ThreadPoolExecutor(1) as pool:
            blocks = pool.submit(block_fits, setup, target)
            fit = operating.tuning_fit(setup, target)
            fit.update(blocks.result())
    else:
        blocks = block_fits(setup, target)
        fit = operating.tuning_fit(setup, target)
        fit.update(blocks)
    fit["vi_preset"] = float(operating.vi_for(fit, setup, fit["target_hz"] + PRESET_OFFSET))
    fit["preset_offset_hz"] = PRESET_OFFSET
    fit["phase_offset_s"] = PHASE_OFFSET
    return fit


def block_fits(setup, target):
    chain = dividers.chain(setup, frequency=target)
    return {"divider_delay": float(chain["delay"]), "divider_power": float(chain["power"]),
            "pumps": pumps.characterise(setup, name="pumps", zero=False),
            "monitor": monitor.characterise(setup, name="monitor"),
            "hold": fits.hold(setup, setup.temp)}


def comparison_parameters(setup, fit):
    """The model's parameter set for the settling run: its own oscillator fit and pumps.

    The settling run is at the corner's temperature alone, so every temperature's
    table is the same. The behavioural oscillator's quintic in vi is refitted as
    the model's 1/f^2 polynomial, and its vp term is read at the filter's rest point.
    """
    mid = setup.vi_centre
    pump = fit["pumps"]
    rest = pump["v_rest_v"]
    span = fit.get("vi_span_v", operating.window(setup))
    offsets = np.linspace(-span, span, 201)
    shift = np.polyval(fit["vp_poly"], rest - setup.vp_rest)
    frequencies = np.polyval(fit["vi_poly"], offsets) + shift
    centre = float(np.polyval(fit["vi_poly"], 0.0) + shift)
    poly, _ = fits.vi_polynomial(offsets, frequencies, centre, COMPARISON_ORDER)
    bank = bank_table(fit["centres_hz"])
    bank[fit["code"]] = centre
    table = {key: float(pump[key]) for key in ("ip_up_a", "ip_dn_a", "ii_up_a", "ii_dn_a",
                                               "q_p_offset_c", "q_i_offset_c", "reset_s",
                                               "r_ohm", "cp_f", "cint_f", "v_rest_v")}
    table.update(fit["monitor"])
    table.update(fit["hold"])
    table.update({"bank_hz": [float(f) for f in bank], "vi_poly": [poly.tolist()],
                  "kp_hz_per_v": float(np.polyval(np.polyder(fit["vp_poly"]), rest - setup.vp_rest)),
                  "kp_reference_hz": centre, "divider_delay_s": fit["divider_delay"]})
    parameters = {"run": f"loop bench at {setup.corner}", "corner": setup.corner, "vdd": setup.vdd,
                  "fref_nominal_hz": REFERENCE, "ratio": RATIO, "temperatures_c": list(model.TEMPERATURES),
                  "vi_centre_v": mid, "vi_span_v": [mid - span, mid + span], "vi_codes": [fit["code"]]}
    for temperature in model.TEMPERATURES:
        parameters[f"{temperature}"] = dict(table)
    return model.validate(parameters)


def bank_table(centres):
    """Every code's centre for the model's table, from the codes that were run.

    The comparison stays on one code, so the codes that were not run only fill
    the table, from a straight line in 1/f^2 through the measured ones.
    """
    codes = np.array([int(code) for code in centres])
    inverse = 1 / np.array(list(centres.values()), dtype=float)**2
    if codes.size < 2 or not np.all(np.isfinite(inverse)):
        raise measure.MeasureError("the bank table needs two measured codes or more")
    line = np.polyfit(codes, inverse, 1)
    bank = np.polyval(line, np.arange(operating.CODES))**-0.5
    bank[codes] = inverse**-0.5
    return bank.tolist()


def model_run(setup, fit, parameters, cycles):
    """The model started as the settling run: same code, preset, phase and frequency error."""
    loop = model.Loop(parameters, REFERENCE, setup.temp, fit["code"])
    loop.state[model.E] = PHASE_OFFSET
    loop.state[model.VI] = fit["vi_preset"]
    return loop.run(cycles).error


def model_error_pct(settled, predicted):
    """rms of the model's phase error less the settling run's, over the settling run's rms."""
    settled = np.asarray(settled, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if settled.shape != predicted.shape or settled.size < 2:
        raise measure.MeasureError("the two phase-error traces must have the same length")
    if not (np.all(np.isfinite(settled)) and np.all(np.isfinite(predicted))):
        raise measure.MeasureError("a phase-error trace holds a value that is not a number")
    scale = np.sqrt(np.mean(settled**2))
    if scale == 0:
        raise measure.MeasureError("the settling run's phase error is zero throughout")
    return float(100 * np.sqrt(np.mean((predicted - settled)**2)) / scale)


def hold_drift(errors, last=HOLD_CYCLES):
    """Change of the phase error across the last LAST cycles, from a straight-line fit (s)."""
    errors = np.asarray(errors, dtype=float)
    if last < 2 or errors.size < last or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"need {last} finite phase errors, got {errors.size}")
    slope = np.polyfit(np.arange(last), errors[-last:], 1)[0]
    return float(slope * (last - 1))


def polynomial(coefficients, variable):
    terms = []
    order = len(coefficients) - 1
    for index, value in enumerate(coefficients):
        power = order - index
        terms.append(f"({value:.9e})" + "".join(f"*{variable}" for _ in range(power)))
    return "+".join(terms)


def settling_deck(setup, fit, cycles=CYCLES, loads=""):
    """The settling run's deck; LOADS holds the lines that load the control and clock nets."""
    target = RATIO * REFERENCE
    stop = cycles / REFERENCE
    deviation = (f"{polynomial(fit['vi_poly'], 'x')}+{polynomial(fit['vp_poly'], 'y')}"
                 f"-{target:.9e}")
    deviation = deviation.replace("x", f"(v(vi)-{setup.vi_centre})").replace("y", f"(v(vp)-{setup.vp_rest})")
    first = 1 / REFERENCE
    return f"""Tomvara settling run, behavioural oscillator and dividers
.include {setup.header}
.include {setup.netlist}
.option method=trap reltol=1e-4
vsup vdd 0 {setup.vdd}
vgnd vss 0 0
* the oscillator's supply at the regulator's set point
vvosc vosc 0 {setup.vosc}

* REFERENCE
vref refsrc 0 pulse(0 {setup.vdd} {first - 75e-12:.6e} 150p 150p {0.5 / REFERENCE - 150e-12:.6e} {1 / REFERENCE:.6e})
rref refsrc ref 50

* CONTROL
ven en 0 {setup.vdd}
vcpen cp_en 0 {setup.vdd}
vpreset preset 0 0

* TRANSISTOR BLOCKS
xbias vdd vss en ib_tail ib_div1 ib_div2 ib_c2c1 ib_c2c2 ib_cpp ib_cpi ib_det ib_mon ib_ldo vref bias
xpfd vdd vss ref fb up upb dn dnb pfd
xcpp vdd vss up upb dn dnb vp ib_cpp cp_en cp
xcpi vdd vss up upb dn dnb vi ib_cpi cp_en cp
xlfp vosc vss vp lf_prop
xlfi vosc vss vi preset lf_int
xmon vdd vss vosc vi ib_mon vi_hi vi_lo vi_mon

* UNUSED BIAS OUTPUTS
* Each goes into a diode-connected load like the block it feeds.
{unused_bias_loads()}
* BEHAVIOURAL OSCILLATOR AND DIVIDERS
* Fitted at this corner: phase deviation from {target / 1e9:.3f} GHz in oscillator
* cycles, divided by {RATIO}. The chain's latency ({fit['divider_delay'] * 1e9:.2f} ns) is a fixed
* shift folded into the starting phase, so fb starts {PHASE_OFFSET * 1e12:.0f} ps behind ref.
* fb is held low until a quarter cycle before its first edge, which follows ref's.
cphase phase 0 1
bphase 0 phase i = {deviation}
bfb fb 0 v = {setup.vdd / 4}*(1+tanh(40*sin(2*pi*({REFERENCE:.6e}*(time-{first + PHASE_OFFSET:.6e})+v(phase)/{RATIO}))))
+ *(1+tanh((time-{first + PHASE_OFFSET - 0.25 / REFERENCE:.6e})/20e-12))
{loads}
.ic v(vi)={fit['vi_preset']:.6f} v(phase)=0

.control
set num_threads=1
save v(xpfd.clock_ref) v(xpfd.clock_fb) v(vp) v(vi)
tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
wrdata settle.dat v(xpfd.clock_ref) v(xpfd.clock_fb) v(vp) v(vi)
.endc
.end
"""


def control_loads(setup):
    """The tank's varactors on vp and vi, wells at the coil's centre tap, and the top
    level's wire estimates on the pump and clock nets, as in the pump fits."""
    wires = pumps.wire_estimates(spice.TOP.read_text())
    return "\n".join(["* CONTROL AND CLOCK LOADS", pumps.varactor_loads(setup.netlist.read_text())]
                     + [f"cw_{net} {net} 0 {value:.4g}" for net, value in wires.items()])


def unused_bias_loads():
    lines = []
    for name in ("ib_tail", "ib_div1", "ib_div2", "ib_c2c1", "ib_c2c2", "ib_det"):
        lines.append(f"xload_{name} {name} {name} vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 "
                     "ad=1.16 as=1.16 pd=8.58 ps=8.58")
    return "\n".join(lines)


def main():
    setup = spice.Setup("loop")
    fit = characterise(setup)
    (setup.dir / "fit.json").write_text(json.dumps(fit, indent=1))

    deck = settling_deck(setup, fit, loads=control_loads(setup))
    spice.run(setup, "settle", spice.seeded(setup, "settle", deck))
    # Phase is read where the PFD compares it, after its matched input buffers,
    # so the edge shapes of the bench's sources do not enter the figure.
    time, (ref, fb, vp, vi) = spice.read_wrdata(setup.dir / "settle.dat", 4)
    ref_edges = measure.edges(time, ref, setup.vdd / 2)
    fb_edges = measure.edges(time, fb, setup.vdd / 2)
    errors = measure.phase_error(ref_edges, fb_edges)
    np.savetxt(setup.dir / "phase_error.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    hold = measure.hold_error(ref_edges, fb_edges, last=HOLD_CYCLES)

    parameters = comparison_parameters(setup, fit)
    model.save_parameters(parameters, setup.dir / "model_parameters.json")
    predicted = model_run(setup, fit, parameters, errors.size)
    np.savetxt(setup.dir / "model_phase_error.csv", np.column_stack([ref_edges[:errors.size], predicted]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")

    spice.figure("hold_error_ps", hold * 1e12)
    spice.figure("hold_drift_ps", hold_drift(errors) * 1e12)
    spice.figure("model_error_pct", model_error_pct(errors, predicted))
    spice.figure("preset_error_mhz", PRESET_OFFSET / 1e6)
    spice.figure("code", fit["code"])
    spice.figure("ki_mhz_per_v", fit["ki_hz_per_v"] / 1e6)
    spice.figure("kp_mhz_per_v", fit["kp_hz_per_v"] / 1e6)
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, model.ParameterError, OSError) as error:
        sys.exit(f"loop: {error}")
