"""Charge per cycle of both pumps against phase offset, on transistors at one corner."""
import re

import numpy as np

from tomvara import linear, measure, operating, oscillator, spice

EDGE = 150e-12
FIRST = 2.5e-9              # first reference edge starts rising here
WARM_CYCLES = 2
CURVE_OFFSETS = (0.0, 5e-12, -5e-12, 20e-12, -20e-12, 60e-12, -60e-12, 0.0)
SEARCH_RUNS = 6
SEARCH_CYCLES = 2
SEARCH_TOLERANCE = 0.25e-12  # integral charge within this many seconds of its current
SEARCH_LIMIT = 1e-9
PROBE = 10e-12
FILTER_KEYS = ("r_ohm", "v_rest_v", "cp_f", "cint_f")
MAX_STEP = 20e-12
RELTOL = 1e-4
CHARGE_TOLERANCE = 1e-18    # truncation error's charge floor, C
QUIET = 2e-9                # charge windows open this long before a reference edge

WIRED_NETS = ("ref", "fb", "vp", "vi")


class PumpError(spice.SimulationError):
    pass


def period():
    """The reference period, read when a deck is written, so that a run at another reference takes it."""
    return 1 / operating.REFERENCE


def wire_estimates(text):
    """Capacitance (F) of the top level's cw_NET estimate on each wired net."""
    values = {}
    for net in WIRED_NETS:
        found = re.findall(rf"^cw_{net}\s+{net}\s+vss\s+(\S+)\s*$", text, flags=re.M | re.I)
        if len(found) != 1:
            raise PumpError(f"the top level has {len(found)} wire estimates on {net}, expected one")
        values[net] = spice.number(found[0])
    return values


def clock(name, offsets, vdd):
    """PWL clock whose k-th rising edge starts at FIRST + k reference periods + OFFSETS[k]."""
    cycle = period()
    points = ["0 0"]
    for index, offset in enumerate(offsets):
        start = FIRST + index * cycle + offset
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd}",
                   f"{start + cycle / 2:.6e} {vdd}", f"{start + cycle / 2 + EDGE:.6e} 0"]
    return f"v{name} {name}_source 0 pwl({' '.join(points)})\n"


VARACTOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__pfet\S*)"
                      r"((?:[^\n]*)(?:\n\+[^\n]*)*)", re.M | re.I)


CAPACITOR = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M | re.I)


ACCUMULATION_BIAS = 5 / 7     # vco_tank's abias divider, a fraction of vosc


def varactor_loads(netlist, controls=("vp", "vi")):
    """Copies of vco_tank's varactors on CONTROLS with their wells at vosc, and its wiring on them.

    A varactor is a PMOS with drain, source and body tied, and either its gate
    on a control (inversion, well on the tank, copied with the well at vosc) or
    its well on a control (accumulation, gate coupled to the tank, copied with
    the gate at the tank's abias). vp and vi must both have one.
    """
    tank = re.search(r"^\.subckt\s+vco_tank\b.*?^\.ends\b", netlist, flags=re.M | re.S | re.I)
    if not tank:
        raise PumpError("the netlist has no vco_tank, whose varactors load vp and vi")
    lines, found = [], set()
    for name, drain, gate, source, body, model, rest in VARACTOR.findall(tank.group(0)):
        if not drain == source == body:
            continue
        if gate.lower() in ("vp", "vi"):
            found.add(gate.lower())
            if gate.lower() in controls:
                lines.append(f"{name}_load vosc {gate} vosc vosc {model}{rest}")
        elif drain.lower() in ("vp", "vi"):
            # accumulation pair: well on the control, gate at the tank's abias
            found.add(drain.lower())
            if drain.lower() in controls:
                lines.append(f"{name}_load {drain} abias_load {drain} {drain} {model}{rest}")
    if found != {"vp", "vi"}:
        raise PumpError(f"vco_tank has varactors on {sorted(found)}, expected vp and vi")
    if any("abias_load" in line for line in lines):
        lines.append(f"eabias_load abias_load 0 vosc 0 {ACCUMULATION_BIAS:.4f}")

    # extracted wiring, the tank's other nets taken as AC grounds
    for name, first, second, value in CAPACITOR.findall(tank.group(0)):
        nets = [net if net.lower() in controls else "vosc" for net in (first, second)]
        if nets != ["vosc", "vosc"]:
            lines.append(f"{name}_load {nets[0]} {nets[1]} {value}")
    return "\n".join(lines)


def circuit(setup, offsets, vi, vp=None):
    """Bias, PFD, both pumps and both filters, loaded as in the top level.

    Each pump's current into its filter is read through a zero-volt source.
    """
    vdd = setup.vdd
    references = [0.0] * len(offsets)
    loads = "\n".join(
        f"xload_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 "
        "ad=1.16 as=1.16 pd=8.58 ps=8.58"
        for net in ("ib_tail", "ib_div1", "ib_div2", "ib_c2c1", "ib_c2c2", "ib_det"))
    wires = "\n".join(f"cw_{net} {net} vss {value:.4g}"
                      for net, value in wire_estimates(spice.TOP.read_text()).items())
    return f"""vsupply vdd 0 {vdd}
vground vss 0 0
* the oscillator's supply at the regulator's set point
vvosc vosc 0 {setup.vosc}

* REFERENCE AND FEEDBACK
* Both come from equal sources behind the kit's poly, with {EDGE * 1e12:.0f} ps edges.
{clock("ref", references, vdd)}{clock("fb", offsets, vdd)}xrref ref_source ref sky130_fd_pr__res_generic_po w=1 l=1
xrfb fb_source fb sky130_fd_pr__res_generic_po w=1 l=1
xhalf_ref vdd vss ref ref_half tspc_half
xhalf_fb vdd vss fb fb_half tspc_half

* BIAS
xbias vdd vss vdd ib_tail ib_div1 ib_div2 ib_c2c1 ib_c2c2 ib_cpp ib_cpi ib_det ib_mon ib_ldo vref bias
{loads}

* PHASE DETECTOR, PUMPS AND FILTERS
xpfd vdd vss ref fb up upb dn dnb pfd
xcpp vdd vss up upb dn dnb vp_pump ib_cpp vdd cp
vsense_p vp_pump vp 0
xcpi vdd vss up upb dn dnb vi_pump ib_cpi vdd cp
vsense_i vi_pump vi 0
xlfp vosc vss vp lf_prop
xlfi vosc vss vi preset lf_int
vpreset preset 0 0
xmon vdd vss vosc vi ib_mon vi_hi vi_lo vi_mon

* VARACTORS ON THE CONTROLS
* The tank's own devices, wells at the coil's centre tap.
{varactor_loads(setup.netlist.read_text())}

* WIRE ESTIMATES
{wires}
.ic v(vi)={vi:.6f}{"" if vp is None else f" v(vp)={vp:.6f}"}
"""


def node_sets(seeds):
    """.nodeset lines for every node in SEEDS (name to volts) but vp and vi, which have .ic."""
    return "".join(f".nodeset v({node})={value:.6g}\n" for node, value in seeds.items()
                   if node.lower() not in ("vp", "vi"))


def transient_deck(setup, offsets, vi, temperature, data, stem=None, vp=None, seeds=None,
                   charge_tolerance=CHARGE_TOLERANCE):
    """Transient through OFFSETS, optionally after an AC run of the filters.

    With STEM (a file stem), vp and vi are first driven by AC currents
    with preset closed, so vi has a DC path, and preset opens for the transient.
    That run also writes its operating point, whose node voltages (SEEDS) let
    a later run skip gmin stepping.
    """
    stop = FIRST + len(offsets) * period()
    preset, small_signal = 0, ""
    if stem:
        preset = setup.vdd
        small_signal = f"""op
print v(vp)
set filetype=ascii
write {stem}_op.raw
ac lin 10 1e6 1e7
wrdata {stem}_p.dat v(vp)
alter @ipin_p[acmag] = 0
alter @ipin_i[acmag] = 1
ac lin 10 1e6 1e7
wrdata {stem}_i.dat v(vi)
alter vpreset dc = 0
"""
    return (setup.preamble("Pump charge per cycle against phase offset", temperature)
            + circuit(setup, offsets, vi, vp).replace("vpreset preset 0 0", f"vpreset preset 0 {preset}")
            + node_sets(seeds or {})
            # A charge tolerance far under the default 10 fC keeps the truncation
            # error control on the pump pulses, so the quiet part of a cycle can take
            # MAX_STEP. At the default reltol of 1e-3 each pulse's charge still
            # wanders by its tenth of a per cent, 1.1e-17 to 1.8e-17 C a cycle at
            # slow and -40 C, more than the search tolerance; at 1e-4 it is 3e-19 C.
            # The transient alone takes it: with it the filters' plain op at slow
            # and -40 C fell into source stepping for nine minutes.
            + f""".option method=trap abstol=1e-10 vntol=1e-5 chgtol={charge_tolerance:g} klu
ipin_p 0 vp dc 0 ac {1 if stem else 0}
ipin_i 0 vi dc 0 ac 0
.control
set num_threads=1
{small_signal}option reltol={RELTOL:g}
tran 1p {stop:.6e} 0 {MAX_STEP:.3g}
wrdata {data} v(up) v(dn) i(vsense_p) i(vsense_i) v(vp) v(vi)
.endc
.end
""")


def run_deck(setup, name, deck):
    """Run a transient deck of run_offsets and return its log."""
    # The kit's resistor model can blow up while the operating point is solved,
    # which ngspice reports (a singular matrix, a power out of range) and then
    # recovers from by gmin stepping.
    try:
        return spice.run(setup, name, deck, allow=("singular matrix", "out of range for ^"))
    except spice.SimulationError:
        # KLU stopped the slow corner's 125 C curve at the first pump pulse with
        # a timestep too small at the preset source, where the sparse solver runs
        # through, so such a run is made once more on the sparse solver.
        path = setup.dir / f"{name}.log"
        if not path.exists() or "timestep too small" not in path.read_text().lower():
            raise
        return spice.run(setup, name, deck.replace(" klu\n", "\n", 1), allow=("singular matrix", "out of range for ^"))


def physical(setup, path):
    """Whether every node of the operating point at PATH lies within the runner's limits about the rails."""
    try:
        spice.check_operating_point(path, setup.vdd, ())
    except spice.OperatingPointError:
        return False
    return True


def run_offsets(setup, offsets, name, temperature=None, vi=None, small_signal=False, vp=None,
                seeds=None, charge_tolerance=CHARGE_TOLERANCE):
    """One transient through OFFSETS (s, fb minus ref), one reference cycle each.

    Returns the time axis, the waveforms and each cycle's charge into vp and vi
    (C), with every window running from quiet to quiet. SEEDS (node to volts)
    become node sets for the operating point, and CHARGE_TOLERANCE (C) is the
    transient's chgtol.
    """
    vi = setup.vi_centre if vi is None else vi
    data = f"{name}.dat"
    stem = f"{name}_filter" if small_signal else None
    log = run_deck(setup, name, transient_deck(setup, offsets, vi, temperature, data, stem, vp, seeds,
                                               charge_tolerance))
    if small_signal and not physical(setup, setup.dir / f"{stem}_op.raw"):
        # The filters' own op, solved afresh after the runner's checked one, can
        # land on a root of the kit's xhigh_po model (vp at 20.4 V at slow, mismatch
        # sample 2, with the accumulation pair on vi), so the run is made again
        # with the runner's checked point as node sets.
        anchor = operating_point(setup.dir / f"{name}_op.raw")
        log = run_deck(setup, name, transient_deck(setup, offsets, vi, temperature, data, stem, vp,
                                                   anchor, charge_tolerance))
        if not physical(setup, setup.dir / f"{stem}_op.raw"):
            raise PumpError(f"{name}: the filters' operating point lies outside the rails")
    time, (up, dn, current_p, current_i, vp, vi_wave) = spice.read_wrdata(setup.dir / data, 6)

    # charge windows from quiet to quiet
    starts = FIRST + np.arange(len(offsets)) * period() - QUIET
    stops = starts + period()
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise PumpError(f"{name}: the run does not cover every charge window")
    charge_p = np.array([measure.charge(time, current_p, a, b) for a, b in zip(starts, stops)])
    charge_i = np.array([measure.charge(time, current_i, a, b) for a, b in zip(starts, stops)])
    result = {"time": time, "up": up, "dn": dn, "vp": vp, "vi": vi_wave,
              "charge_p": charge_p, "charge_i": charge_i, "starts": starts, "stops": stops}
    if small_signal:
        result.update(filter_figures(setup, stem, log))
        result["seeds"] = operating_point(setup.dir / f"{stem}_op.raw")
    return result


def operating_point(path):
    """Node voltages (name to volts) of an operating point's ASCII rawfile, device nodes left out."""
    values = {name[2:-1]: value for name, value in spice.first_point(path).items()
              if "#" not in name}
    if len(values) < 10 or not all(np.isfinite(value) for value in values.values()):
        raise PumpError(f"{path}: expected the node voltages of an operating point")
    return values


def pulse_width(time, wave, level, start, stop):
    """Width of the one pulse of WAVE above LEVEL between START and STOP."""
    inside = (time >= start) & (time <= stop)
    rising = measure.crossings(time[inside], wave[inside], level, "rise")
    falling = measure.crossings(time[inside], wave[inside], level, "fall")
    if rising.size != 1 or falling.size != 1 or falling[0] <= rising[0]:
        raise PumpError(f"expected one pulse from {start:.3g} s to {stop:.3g} s, "
                        f"found {rising.size} rising and {falling.size} falling edges")
    return float(falling[0] - rising[0])


def fit_curve(offsets, charges):
    """Least-squares fit of Q = Q0 + I_up max(e, 0) + I_dn min(e, 0).

    Returns Q0 (C), I_up and I_dn (A). Each side needs an offset of its own.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1:
        raise PumpError("offsets and charges must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise PumpError("a charge or an offset is not a number")
    if not (np.any(offsets > 0) and np.any(offsets < 0)) or offsets.size < 3:
        raise PumpError("the fit needs offsets on both sides of zero")
    matrix = np.column_stack([np.ones_like(offsets), np.maximum(offsets, 0), np.minimum(offsets, 0)])
    (q0, up, dn), *_ = np.linalg.lstsq(matrix, charges, rcond=None)
    if up <= 0 or dn <= 0:
        raise PumpError(f"charge does not rise with offset (I_up {up:.3g} A, I_dn {dn:.3g} A)")
    return float(q0), float(up), float(dn)


def curve_zero(q0, up, dn):
    """Offset where the fitted curve crosses zero charge, s."""
    return -q0 / up if q0 < 0 else -q0 / dn


def next_offset(points, slope):
    """Step from the last (offset, charge) point toward zero charge.

    The slope is the secant through the last two points when their charges
    differ by more than the search tolerance's charge at SLOPE (A), so that the
    deck's charge noise (about 3e-19 C) is a few per cent of it at most, and
    SLOPE otherwise. The curve has a kink at zero offset, and with mismatch the
    up side can be twice as steep as the down side, which a step with the
    probe's slope alone overshoots without end.
    """
    offset, charge = points[-1]
    if len(points) > 1:
        previous, previous_charge = points[-2]
        change = charge - previous_charge
        if offset != previous and abs(change) > SEARCH_TOLERANCE * slope:
            secant = change / (offset - previous)
            if secant > 0:
                slope = secant
    return offset - charge / slope


def search_zero(setup, start, slope, name, temperature=None, vi=None, seeds=None, known=()):
    """Secant search for the offset where the integral pump's charge nets to zero.

    START (s) and SLOPE (A) come from an earlier run, and SEEDS from its
    operating point. Each search run holds its offset for SEARCH_CYCLES cycles
    and reads the last, so every point of the search has the same history.
    KNOWN holds (offset, charge) points of that history read in an earlier
    run, which the first step may take its secant through. Raises PumpError
    when the bounded count of runs ends with the charge still outside the
    tolerance.
    """
    if not (np.isfinite(start) and np.isfinite(slope) and slope > 0):
        raise PumpError(f"{name}: the search needs a finite start and a positive slope")
    points = [(float(offset), float(charge)) for offset, charge in known]
    offset = start
    for index in range(SEARCH_RUNS):
        if abs(offset) > SEARCH_LIMIT:
            raise PumpError(f"{name}: the search left the PFD's range at {offset * 1e12:.1f} ps")
        result = run_offsets(setup, [offset] * SEARCH_CYCLES, f"{name}_search{index}", temperature,
                             vi, seeds=seeds)
        charge = float(result["charge_i"][-1])
        points.append((offset, charge))
        if abs(charge) <= SEARCH_TOLERANCE * slope:
            return offset, charge, result
        offset = next_offset(points, slope)
    raise PumpError(f"{name}: no zero of the integral charge within {SEARCH_RUNS} runs "
                    f"(last {points[-1][1]:.3g} C at {points[-1][0] * 1e12:.2f} ps)")


def locate_zero(setup, name, temperature=None, vi=None):
    """The integral pump's zero-charge offset from scratch.

    Returns the offset (s), its residual charge (C), the last run, the filters'
    figures, the integral charge's slope (A), the probe's charges and the
    probe's operating point.

    The first run steps from zero offset to -PROBE, which gives the search its
    start and slope. Its second cycle at zero offset has the search runs'
    history, so the search's first step takes the secant from it: the probe's
    slope is the down side's, and the zero mostly lies on the steeper up side.
    """
    first = run_offsets(setup, [0.0, 0.0, -PROBE, -PROBE], f"{name}_probe", temperature, vi,
                        small_signal=True)
    charge_zero, charge_probe = float(first["charge_i"][1]), float(first["charge_i"][3])
    slope = (charge_zero - charge_probe) / PROBE
    if not slope > 0:
        raise PumpError(f"{name}: the integral charge does not rise with offset ({slope:.3g} A)")
    start = -charge_zero / slope
    offset, residual, result = search_zero(setup, start, slope, name, temperature, vi, first["seeds"],
                                           known=[(0.0, charge_zero)])
    filters = {key: first[key] for key in FILTER_KEYS}
    probe = {"charge_p": first["charge_p"][[1, 3]], "charge_i": first["charge_i"][[1, 3]]}
    return offset, residual, result, filters, slope, probe, first["seeds"]


def admittance(path):
    """Frequencies and admittances of an ngspice wrdata file for a 1 A AC drive."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PumpError(f"{path}: unreadable ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise PumpError(f"{path}: expected AC points of one complex vector")
    frequency = data[:, 0]
    return frequency, 1 / (data[:, 1] + 1j * data[:, 2])


def filter_figures(setup, stem, log):
    """Thevenin R and rest point of vp, and the capacitance on vp and on vi."""
    rest = [float(line.split("=")[1]) for line in log.splitlines()
            if line.strip().lower().startswith("v(vp)")]
    if len(rest) != 1:
        raise PumpError(f"{stem}: no operating point for vp in the log")
    frequency, vp = admittance(setup.dir / f"{stem}_p.dat")
    _, vi = admittance(setup.dir / f"{stem}_i.dat")
    omega = 2 * np.pi * frequency[-1]
    return {"r_ohm": float(1 / vp[0].real), "v_rest_v": rest[0],
            "cp_f": float(vp[-1].imag / omega), "cint_f": float(vi[-1].imag / omega)}


def characterise(setup, temperature=None, name="pumps", vi=None, zero=True):
    """Both pumps as the loop sees them at the setup's corner and TEMPERATURE (C).

    Currents are the slopes of charge per cycle against offset on each side of
    zero, as delivered into the filters. The offset charges are what each pump
    delivers at zero offset beyond I_up t_rst - I_dn t_rst, with t_rst the PFD's
    up and dn pulse at zero offset measured at mid-rail on the pump inputs. vi
    defaults to its centre. With ZERO the integral pump's zero-charge offset is
    searched too (zero_charge_s), a figure no loop model reads.
    """
    offsets = [0.0] * WARM_CYCLES + list(CURVE_OFFSETS)
    curve = run_offsets(setup, offsets, f"{name}_curve", temperature, vi, small_signal=True)
    measured = slice(WARM_CYCLES, None)
    points = np.array(CURVE_OFFSETS)
    q_p, ip_up, ip_dn = fit_curve(points, curve["charge_p"][measured])
    q_i, ii_up, ii_dn = fit_curve(points, curve["charge_i"][measured])

    # reset pulse at the last zero-offset cycle
    start, stop = curve["starts"][-1], curve["stops"][-1]
    half = setup.vdd / 2
    widths = [pulse_width(curve["time"], curve[net], half, start, stop) for net in ("up", "dn")]
    reset = float(np.mean(widths))

    result = {
        "ip_up_a": ip_up, "ip_dn_a": ip_dn, "ii_up_a": ii_up, "ii_dn_a": ii_dn,
        "q_p_offset_c": q_p - (ip_up - ip_dn) * reset,
        "q_i_offset_c": q_i - (ii_up - ii_dn) * reset,
        "q_p_zero_c": q_p, "q_i_zero_c": q_i,
        "reset_s": reset, "reset_up_s": widths[0], "reset_dn_s": widths[1],
        "zero_charge_p_s": float(curve_zero(q_p, ip_up, ip_dn)),
        "curve_offsets_s": list(CURVE_OFFSETS),
        "curve_p_c": curve["charge_p"][measured].tolist(),
        "curve_i_c": curve["charge_i"][measured].tolist(),
    }
    result.update({key: curve[key] for key in FILTER_KEYS})
    if zero:
        offset, residual, _ = search_zero(setup, curve_zero(q_i, ii_up, ii_dn), 0.5 * (ii_up + ii_dn),
                                          name, temperature, vi, curve["seeds"])
        result.update(zero_charge_s=float(offset), zero_residual_c=residual)
    return result


# REFERENCE SPUR

SPUR_SAMPLES = 256          # phase samples a reference cycle


def sidebands(time, deviation, reference, cycles):
    """Lower and upper sidebands at -+REFERENCE, dBc, of a carrier deviating by DEVIATION (Hz).

    The phase is the integral of the deviation less its mean over the last
    CYCLES whole reference cycles, and each sideband is that cycle window's
    Fourier coefficient of exp(j phase) over the carrier's.
    """
    try:
        time, deviation = measure.checked(time, deviation)
    except measure.MeasureError as exc:
        raise PumpError(f"deviation waveform: {exc}") from exc
    if not (np.isfinite(reference) and reference > 0) or int(cycles) != cycles or cycles < 1:
        raise PumpError(f"need a positive reference and a whole count of cycles, got {reference}, {cycles}")
    stop = time[-1]
    start = stop - cycles / reference
    if start < time[0]:
        raise PumpError(f"the waveform holds fewer than {cycles} reference cycles")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, deviation)
    steps = np.diff(points)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * steps)))
    mean = area[-1] / (stop - start)
    phase = 2 * np.pi * (area - mean * (points - start))

    count = int(cycles) * SPUR_SAMPLES
    grid = start + np.arange(count) / (SPUR_SAMPLES * reference)
    carrier = np.exp(1j * np.interp(grid, points, phase))
    tone = np.exp(-2j * np.pi * reference * (grid - start))
    centre = abs(np.mean(carrier))
    lower = abs(np.mean(carrier * np.conj(tone)))
    upper = abs(np.mean(carrier * tone))
    return 20 * np.log10(lower / centre), 20 * np.log10(upper / centre)


def spur(time, vp, vi, kp, ki, reference, cycles):
    """The larger reference sideband (dBc) from vp and vi through Kp and Ki (Hz/V)."""
    for name, gain in (("kp", kp), ("ki", ki)):
        if not np.isfinite(gain):
            raise PumpError(f"{name} is not a number")
    vp = np.asarray(vp, dtype=float)
    vi = np.asarray(vi, dtype=float)
    if vp.shape != vi.shape:
        raise PumpError("vp and vi must share one time axis")
    return max(sidebands(time, kp * vp + ki * vi, reference, cycles))


# LINEAR LOOP WITH THE PUMPS' OFFSETS

def settling(loop, zero, proportional_charge, phase0, freq0, cycles):
    """Phase error (s) of LOOP at each reference edge, with the pumps' offsets.

    The loop settles where the integral pump's charge nets to zero, ZERO (s),
    and there the proportional pump still delivers PROPORTIONAL_CHARGE (C) a
    cycle. That charge holds vp off its rest point and pulls the oscillator by
    Kp R Q / T, which adds to the starting frequency error FREQ0 (Hz).
    """
    if not all(np.isfinite(value) for value in (zero, proportional_charge, phase0, freq0)):
        raise PumpError("settling needs finite offsets and starting errors")
    pull = loop.kp * loop.r * proportional_charge / loop.period
    time, error = linear.step_response(loop, phase0 - zero, freq0 + pull, cycles)
    return time, error + zero
