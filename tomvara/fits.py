"""Model parameters from transistor runs at one corner and three junction temperatures."""
import concurrent.futures
import re

import numpy as np

from tomvara import dividers, model, monitor, operating, oscillator, pumps, spice

TEMPERATURES = model.TEMPERATURES
WORKERS = spice.workers()       # ngspice runs at once, never more than the usable CPUs
VI_OFFSETS = (-0.40, -0.20, 0.20, 0.40)   # about the centre, 0.05 V past the monitor's trips
VI_ORDER = 3
VP_STEP = 0.1
VI_TARGETS = (4.15e9, 3.85e9)   # the two codes nearest these carry the vi sweep
END_CODES = (0, 15)
FILL_CODES = (4, 11)
# The end temperatures read five codes and map the 27 C bank onto them by a
# quadratic in 1/f^2, because the amplitude, and with it each code's share of
# varactor capacitance, moves with temperature.
MAP_ORDER = 2
MAP_RESIDUAL = 3e6


class FitError(spice.SimulationError):
    pass


def offsets(setup):
    """vi's sweep about its centre; the window is on vosc, so the supply does not scale it."""
    return np.array(VI_OFFSETS)


# LEAKAGE AND PRESET LEVEL

def hold_deck(setup, temperature, preset):
    """vi forced to its centre with preset low for the leakage, or left to the preset."""
    vdd = setup.vdd
    loads = "\n".join(f"xload_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 "
                      "ad=1.16 as=1.16 pd=8.58 ps=8.58" for net in monitor.UNUSED_BIAS)
    if preset:
        drive = f"vpreset preset 0 {vdd}\n"
        read = 'let level = v(vi)\necho "preset_level_v = $&level"\n'
    else:
        drive = f"vpreset preset 0 0\nvforce vforced 0 {setup.vi_centre:.4f}\nvsense vforced vi 0\n"
        read = 'let leak = i(vsense)\necho "hold_leak_a = $&leak"\n'
    return setup.preamble("Integral node leakage and preset level", temperature) + f"""
vsupply vdd 0 {vdd}
vground vss 0 0
* the oscillator's supply at the regulator's set point
vvosc vosc 0 {setup.vosc}
xbias vdd vss vdd ib_tail ib_div1 ib_div2 ib_c2c1 ib_c2c2 ib_cpp ib_cpi ib_det ib_mon ib_ldo vref bias
{loads}
xlfi vosc vss vi preset lf_int
xmon vdd vss vosc vi ib_mon hi lo vi_mon
* the tank's large varactors, wells at the coil's centre tap
{pumps.varactor_loads(setup.netlist.read_text(), ("vi",))}
{drive}.control
set num_threads=1
op
{read}.endc
.end
"""


def echoed(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise FitError(f"expected one line '{name} = ...' in the log, found {len(found)}")
    value = float(found[0])
    if not np.isfinite(value):
        raise FitError(f"{name} is not a number")
    return value


def hold(setup, temperature):
    leak = echoed(spice.run(setup, f"hold_{temperature}", hold_deck(setup, temperature, False)),
                  "hold_leak_a")
    level = echoed(spice.run(setup, f"preset_{temperature}", hold_deck(setup, temperature, True)),
                   "preset_level_v")
    return {"leak_a": leak, "vi_preset_v": level}


# OSCILLATOR

def vi_polynomial(offsets_v, frequencies, centre_hz, order=VI_ORDER):
    """1/f^2 against vi offset, less the centre's, as a polynomial with no constant term."""
    x = np.asarray(offsets_v, dtype=float)
    u = 1 / np.asarray(frequencies, dtype=float)**2 - 1 / centre_hz**2
    if x.size < order or not np.all(np.isfinite(u)):
        raise FitError(f"the vi fit needs {order} finite points, got {x.size}")
    matrix = np.column_stack([x**power for power in range(order, 0, -1)])
    coefficients, *_ = np.linalg.lstsq(matrix, u, rcond=None)
    poly = np.append(coefficients, 0.0)
    fitted = (1 / centre_hz**2 + np.polyval(poly, x))**-0.5
    return poly, float(np.max(np.abs(fitted - frequencies)))


def map_bank(room_bank, codes, measured):
    """The 27 C bank moved onto a few codes measured at another temperature.

    1/f^2 is a quadratic in 1/f27^2, fitted on CODES, then applied to every code.
    Returns the 16 frequencies and the largest residual (Hz) on the measured codes.
    """
    room = np.asarray(room_bank, dtype=float)
    codes = list(codes)
    if len(codes) < MAP_ORDER + 2:
        raise FitError(f"the bank map needs {MAP_ORDER + 2} codes or more")
    scale = room[codes[0]]**2
    x = scale / room[codes]**2
    y = scale / np.asarray(measured, dtype=float)**2
    coefficients = np.polyfit(x, y, MAP_ORDER)
    bank = (np.polyval(coefficients, scale / room**2) / scale)**-0.5
    return bank, float(np.max(np.abs(bank[codes] - measured)))


def choose_vi_codes(bank):
    codes = sorted({int(np.argmin(np.abs(np.asarray(bank) - target))) for target in VI_TARGETS})
    if len(codes) != 2:
        raise FitError(f"the bank gives one code for both vi targets: {codes}")
    return codes


# KLU takes about a tenth less CPU time than SPARSE on the tuning transients,
# and against SPARSE it moved the fitted banks by 8 kHz at most at tt, slow
# and fast.
SOLVER = ".option klu\n"



def oscillator_points(setup, temperature, vi_codes, rest, bank_codes):
    mid = setup.vi_centre
    points = [(code, mid, rest) for code in bank_codes]
    points += [(code, mid + dv, rest) for code in vi_codes for dv in offsets(setup)]
    points += [(vi_codes[0], mid, rest - VP_STEP), (vi_codes[0], mid, rest + VP_STEP)]
    return points


def oscillator_fit(setup, temperature, vi_codes, rest, bank_codes, results, known=None):
    """bank_hz of BANK_CODES, vi_poly on VI_CODES and Kp at one temperature, from RESULTS.

    KNOWN gives the centre frequency of codes measured in an earlier run.
    """
    count = len(bank_codes)
    frequency = results[:, 0]
    bank = dict(known or {})
    bank.update(zip(bank_codes, frequency[:count]))
    sweep = frequency[count:count + 4 * len(vi_codes)].reshape(len(vi_codes), -1)
    polys, residual = [], 0.0
    for code, row in zip(vi_codes, sweep):
        poly, error = vi_polynomial(offsets(setup), row, bank[code])
        polys.append(poly.tolist())
        residual = max(residual, error)
    low, high = frequency[-2:]
    kp = (high - low) / (2 * VP_STEP)
    return bank, polys, residual, float(kp), float(bank[vi_codes[0]])


# WHOLE CHARACTERISATION

def _first(setup, temperature):
    pump = pumps.characterise(setup, temperature=temperature, name=f"pumps_{temperature}", zero=False)
    trips = monitor.characterise(setup, temperature, f"monitor_{temperature}")
    return pump, trips, hold(setup, temperature)


def _bank(pool, setup, rest):
    """Every code at 27 C with vi at its centre, in one share of the codes a worker."""
    codes = np.array_split(np.arange(model.CODES), WORKERS)
    jobs = [pool.submit(oscillator.characterise, setup,
                        [(int(code), setup.vi_centre, rest) for code in share], f"bank_27_{index}", 27, SOLVER)
            for index, share in enumerate(codes)]
    return np.vstack([job.result() for job in jobs])


def characterise(setup, run):
    """The model's parameter set at the setup's corner, with RUN naming the bench run.

    The divider chain's latency is measured at the corner's own temperature and
    given to all three, because it only places the starting phase.
    """
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        starts = {t: pool.submit(_first, setup, t) for t in TEMPERATURES}
        chain = pool.submit(dividers.chain, setup, operating.RATIO * operating.REFERENCE)
        first = {t: job.result() for t, job in starts.items()}
        bank27 = _bank(pool, setup, first[27][0]["v_rest_v"])
        divider_delay = chain.result()["delay"]

    room_bank = bank27[:, 0]
    vi_codes = choose_vi_codes(room_bank)
    end_codes = set(END_CODES) | set(vi_codes) | {int(np.mean(vi_codes))}
    # With a vi code at an end of the bank the set can fall under what the map needs.
    for code in FILL_CODES:
        if len(end_codes) >= MAP_ORDER + 2:
            break
        end_codes.add(code)
    end_codes = sorted(end_codes)
    # the room temperature's vi codes are already in its bank run
    bank_codes = {t: [] if t == 27 else end_codes for t in TEMPERATURES}

    def sweep(temperature):
        rest = first[temperature][0]["v_rest_v"]
        points = oscillator_points(setup, temperature, vi_codes, rest, bank_codes[temperature])
        return oscillator.characterise(setup, points, f"tuning_{temperature}", temperature, SOLVER)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        sweeps = {t: pool.submit(sweep, t) for t in TEMPERATURES}
        sweeps = {t: job.result() for t, job in sweeps.items()}

    mid = setup.vi_centre
    parameters = {"run": run, "corner": setup.corner, "vdd": setup.vdd,
                  "fref_nominal_hz": operating.REFERENCE, "ratio": model.RATIO,
                  "temperatures_c": list(TEMPERATURES), "vi_centre_v": mid,
                  "vi_span_v": [float(mid + offsets(setup)[0]), float(mid + offsets(setup)[-1])],
                  "vi_codes": vi_codes, "fit": {}}
    for temperature in TEMPERATURES:
        pump, trips, held = first[temperature]
        codes = bank_codes[temperature]
        known = dict(enumerate(room_bank)) if temperature == 27 else None
        bank_at, polys, residual, kp, kp_reference = oscillator_fit(
            setup, temperature, vi_codes, pump["v_rest_v"], codes, sweeps[temperature], known)
        if temperature == 27:
            bank, map_error = room_bank, 0.0
            amplitude = bank27[:, 1]
        else:
            bank, map_error = map_bank(room_bank, codes, [bank_at[c] for c in codes])
            amplitude = sweeps[temperature][:len(codes), 1]
        if map_error > MAP_RESIDUAL:
            raise FitError(f"{temperature} C: the 27 C bank maps onto the measured codes "
                           f"within {map_error / 1e6:.1f} MHz only")
        table = {key: float(pump[key]) for key in ("ip_up_a", "ip_dn_a", "ii_up_a", "ii_dn_a",
                                                   "q_p_offset_c", "q_i_offset_c", "reset_s",
                                                   "r_ohm", "cp_f", "cint_f", "v_rest_v")}
        table.update({key: float(value) for key, value in trips.items()})
        table.update(held)
        table.update({"bank_hz": [float(f) for f in bank], "vi_poly": polys, "kp_hz_per_v": kp,
                      "kp_reference_hz": kp_reference, "divider_delay_s": float(divider_delay)})
        parameters[f"{temperature}"] = table
        parameters["fit"][f"{temperature}"] = {
            "vi_residual_hz": residual, "bank_map_residual_hz": map_error,
            "amplitude_v": [float(a) for a in amplitude]}
    return model.validate(parameters)
