"""Phase-domain model of the loop at the reference rate, fitted at three temperatures."""
import json
import math
import pathlib

import numba
import numpy as np
from scipy import optimize

from tomvara import levels, linear

TEMPERATURES = (-40, 27, 125)
RATIO = 32
CODES = 16

# Scalars of one temperature, in the column order of the numba table
SCALARS = ("ip_up_a", "ip_dn_a", "ii_up_a", "ii_dn_a", "q_p_offset_c", "q_i_offset_c",
           "reset_s", "r_ohm", "cp_f", "cint_f", "leak_a", "v_rest_v", "vi_preset_v",
           "trip_high_v", "trip_low_v", "release_high_v", "release_low_v",
           "kp_hz_per_v", "kp_reference_hz", "divider_delay_s")
(IP_UP, IP_DN, II_UP, II_DN, QP_OFFSET, QI_OFFSET, RESET, R, CP, CINT, LEAK, V_REST,
 VI_PRESET, TRIP_HIGH, TRIP_LOW, RELEASE_HIGH, RELEASE_LOW, KP, KP_REFERENCE,
 DIVIDER_DELAY) = range(len(SCALARS))
POSITIVE = ("r_ohm", "cp_f", "cint_f", "reset_s", "ip_up_a", "ip_dn_a", "ii_up_a", "ii_dn_a",
            "kp_reference_hz")
TOP_LEVEL = ("run", "corner", "vdd", "fref_nominal_hz", "ratio", "temperatures_c",
             "vi_centre_v", "vi_span_v", "vi_codes")

# Events written by the core
LOST_EDGE, EXTRA_EDGE, HIGH_SET, HIGH_CLEAR, LOW_SET, LOW_CLEAR = range(1, 7)

# State vector of the core
E, VP, VI, TEMPERATURE, SLIPS, HIGH, LOW, CYCLE = range(8)


class ParameterError(ValueError):
    pass


# PARAMETER FILE

def _finite(value, where):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ParameterError(f"{where} is not a number: {value!r}") from exc
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{where} holds a value that is not a finite number")
    return array


def validate(parameters):
    """Check every key the model reads; raise ParameterError on the first fault."""
    if not isinstance(parameters, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    for key in TOP_LEVEL:
        if key not in parameters:
            raise ParameterError(f"missing key {key!r}")
    if not isinstance(parameters["run"], str) or not parameters["run"]:
        raise ParameterError("'run' must name the bench run that made the file")
    for key in ("vdd", "fref_nominal_hz", "vi_centre_v"):
        if _finite(parameters[key], key).ndim != 0 or parameters[key] <= 0:
            raise ParameterError(f"{key} must be one positive number")
    if parameters["ratio"] != RATIO:
        raise ParameterError(f"ratio must be {RATIO}, got {parameters['ratio']!r}")
    if [float(t) for t in _finite(parameters["temperatures_c"], "temperatures_c")] != list(TEMPERATURES):
        raise ParameterError(f"temperatures_c must be {list(TEMPERATURES)}")
    span = _finite(parameters["vi_span_v"], "vi_span_v")
    if span.shape != (2,) or not span[0] < parameters["vi_centre_v"] < span[1]:
        raise ParameterError("vi_span_v must be [low, high] around the centre")
    codes = _finite(parameters["vi_codes"], "vi_codes")
    if codes.ndim != 1 or np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] >= CODES:
        raise ParameterError("vi_codes must be rising bank codes")

    order = None
    for temperature in TEMPERATURES:
        name = f"{temperature}"
        table = parameters.get(name)
        if not isinstance(table, dict):
            raise ParameterError(f"missing the table of {name} C")
        for key in SCALARS + ("bank_hz", "vi_poly"):
            if key not in table:
                raise ParameterError(f"{name} C: missing key {key!r}")
            value = _finite(table[key], f"{name} C {key}")
            if key in SCALARS and value.ndim != 0:
                raise ParameterError(f"{name} C {key} must be one number")
            if key in POSITIVE and value <= 0:
                raise ParameterError(f"{name} C {key} must be positive")
        bank = _finite(table["bank_hz"], f"{name} C bank_hz")
        if bank.shape != (CODES,) or np.any(bank <= 0):
            raise ParameterError(f"{name} C bank_hz must hold {CODES} positive frequencies")
        poly = _finite(table["vi_poly"], f"{name} C vi_poly")
        if poly.ndim != 2 or poly.shape[0] != codes.size:
            raise ParameterError(f"{name} C vi_poly must hold one polynomial per vi code")
        if order is not None and poly.shape[1] != order:
            raise ParameterError("vi_poly must have one order at every temperature")
        order = poly.shape[1]
        if np.any(np.abs(poly[:, -1]) > 0):
            raise ParameterError(f"{name} C vi_poly must be zero at the centre")
        if not table["trip_low_v"] < parameters["vi_centre_v"] < table["trip_high_v"]:
            raise ParameterError(f"{name} C trips must lie either side of the centre")
    return parameters


def first_cut_parameters(loop=linear.FIRST_CUT, vdd=1.8, centre_hz=4.0e9, step_hz=50e6,
                         centre_v=levels.VI_CENTRE, rest_v=levels.VP_REST):
    """A parameter set with the gains of a linear loop, the same at every temperature.

    Code 7 sits at CENTRE_HZ with vi at the centre, and each code below it is
    STEP_HZ higher. The vi term is linear in 1/f^2, so Ki is exact at the centre.
    """
    table = {"bank_hz": [centre_hz + step_hz * (7 - code) for code in range(CODES)],
             "vi_poly": [[-2 * loop.ki / centre_hz**3, 0.0]],
             "kp_hz_per_v": loop.kp, "kp_reference_hz": centre_hz,
             "ip_up_a": loop.ip, "ip_dn_a": loop.ip, "ii_up_a": loop.ii, "ii_dn_a": loop.ii,
             "q_p_offset_c": 0.0, "q_i_offset_c": 0.0, "reset_s": max(loop.delay, 1e-12),
             "r_ohm": loop.r, "cp_f": loop.cp, "cint_f": loop.cint, "leak_a": 0.0,
             "v_rest_v": rest_v, "vi_preset_v": centre_v,
             "trip_high_v": centre_v + 0.35, "trip_low_v": centre_v - 0.35,
             "release_high_v": centre_v + 0.336, "release_low_v": centre_v - 0.336,
             "divider_delay_s": 0.0}
    parameters = {"run": "first cut", "corner": "tt", "vdd": vdd,
                  "fref_nominal_hz": 1 / loop.period, "ratio": RATIO,
                  "temperatures_c": list(TEMPERATURES), "vi_centre_v": centre_v,
                  "vi_span_v": [centre_v - 0.6, centre_v + 0.6], "vi_codes": [7]}
    for temperature in TEMPERATURES:
        parameters[f"{temperature}"] = json.loads(json.dumps(table))
    return validate(parameters)


def load_parameters(path):
    """Read and validate a parameter file; raise ParameterError when it is unusable."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ParameterError(f"cannot read {path}: {exc}") from exc
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ParameterError(f"{path}: not JSON ({exc})") from exc
    return validate(parameters)


def save_parameters(parameters, path):
    validate(parameters)
    pathlib.Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


# TEMPERATURE

@numba.njit(cache=False)
def weights(temperature, temperatures):
    """Lagrange weights of the quadratic through the three fitted temperatures.

    The temperature is held inside the fitted range, so nothing is extrapolated.
    """
    result = np.empty(3)
    _fill_weights(temperature, temperatures, result)
    return result


@numba.njit(cache=False)
def _fill_weights(temperature, temperatures, result):
    t = min(max(temperature, temperatures[0]), temperatures[2])
    for j in range(3):
        w = 1.0
        for m in range(3):
            if m != j:
                w *= (t - temperatures[m]) / (temperatures[j] - temperatures[m])
        result[j] = w


class Tables:
    """The parameter file as arrays for the core."""

    def __init__(self, parameters):
        validate(parameters)
        self.parameters = parameters
        names = [f"{t}" for t in TEMPERATURES]
        self.temperatures = np.array(TEMPERATURES, dtype=float)
        self.scalars = np.array([[parameters[n][key] for key in SCALARS] for n in names], dtype=float)
        self.bank = np.array([parameters[n]["bank_hz"] for n in names], dtype=float)
        self.vi_poly = np.array([parameters[n]["vi_poly"] for n in names], dtype=float)
        self.vi_codes = np.array(parameters["vi_codes"], dtype=float)
        self.vdd = float(parameters["vdd"])
        self.centre = float(parameters["vi_centre_v"])
        self.span = np.array(parameters["vi_span_v"], dtype=float)

    def at(self, temperature):
        """Scalars at TEMPERATURE as a dict."""
        w = weights(float(temperature), self.temperatures)
        return dict(zip(SCALARS, w @ self.scalars))

    def frequency(self, code, vi, vp, temperature):
        return oscillator_frequency(code, float(vi), float(vp), float(temperature), self.bank,
                                    self.vi_codes, self.vi_poly, self.scalars, self.temperatures,
                                    self.centre, self.span[0], self.span[1])

    def gains(self, code, vi, temperature):
        """Local Ki and Kp (Hz/V) at CODE and VI with vp at rest."""
        w = weights(float(temperature), self.temperatures)
        rest = float(w @ self.scalars[:, V_REST])
        centre, slope = oscillator_slope(code, float(vi), float(temperature), self.bank, self.vi_codes,
                                         self.vi_poly, self.temperatures, self.centre,
                                         self.span[0], self.span[1])
        kp = float(w @ self.scalars[:, KP]) * (centre / float(w @ self.scalars[:, KP_REFERENCE]))**3
        return slope, kp, rest


# OSCILLATOR

@numba.njit(cache=False)
def _poly(coefficients, x):
    value = 0.0
    for c in coefficients:
        value = value * x + c
    return value


@numba.njit(cache=False)
def _poly_slope(coefficients, x):
    order = coefficients.size - 1
    value = 0.0
    for k in range(order):
        value = value * x + (order - k) * coefficients[k]
    return value


@numba.njit(cache=False)
def _inverse_square(code, vi, w, bank, vi_codes, vi_poly, centre, low, high):
    """1/f^2 at CODE and VI, and its slope in vi, with vp at rest.

    The tank is L (C_bank(code) + C_vi(vi)), so 1/f^2 is the code's own term plus
    a polynomial in vi about the centre. Where the fit holds one polynomial per
    code of vi_codes, the polynomial is interpolated linearly in code.
    """
    x = min(max(vi, low), high) - centre
    inside = 1.0 if low < vi < high else 0.0
    count = vi_codes.size
    upper = 0
    while upper < count - 1 and vi_codes[upper] < code:
        upper += 1
    lower = max(upper - 1, 0)
    if count == 1 or code <= vi_codes[0]:
        lower = upper = 0
    elif code >= vi_codes[count - 1]:
        lower = upper = count - 1
    share = 0.0
    if upper != lower:
        share = (code - vi_codes[lower]) / (vi_codes[upper] - vi_codes[lower])
    value = 0.0
    slope = 0.0
    code_term = 0.0
    for j in range(3):
        code_term += w[j] / bank[j, code]**2
        a = _poly(vi_poly[j, lower], x) * (1 - share) + _poly(vi_poly[j, upper], x) * share
        b = _poly_slope(vi_poly[j, lower], x) * (1 - share) + _poly_slope(vi_poly[j, upper], x) * share
        value += w[j] * a
        slope += w[j] * b
    return code_term + value, slope * inside


@numba.njit(cache=False)
def oscillator_slope(code, vi, temperature, bank, vi_codes, vi_poly, temperatures, centre, low, high):
    """Frequency at CODE and VI with vp at rest, and its slope in vi (Hz/V)."""
    w = weights(temperature, temperatures)
    u, du = _inverse_square(code, vi, w, bank, vi_codes, vi_poly, centre, low, high)
    f = u**-0.5
    return f, -0.5 * f**3 * du


@numba.njit(cache=False)
def oscillator_frequency(code, vi, vp, temperature, bank, vi_codes, vi_poly, scalars, temperatures,
                         centre, low, high):
    w = weights(temperature, temperatures)
    u, _ = _inverse_square(code, vi, w, bank, vi_codes, vi_poly, centre, low, high)
    f = u**-0.5
    kp = 0.0
    reference = 0.0
    rest = 0.0
    for j in range(3):
        kp += w[j] * scalars[j, KP]
        reference += w[j] * scalars[j, KP_REFERENCE]
        rest += w[j] * scalars[j, V_REST]
    return f + kp * (f / reference)**3 * (vp - rest)


# CORE

@numba.njit(cache=False)
def _rc_segment(v, current, span, r, cp, rest):
    """vp after SPAN of CURRENT into R to REST parallel CP, and its integral of (vp - REST)."""
    if span <= 0.0:
        return v, 0.0
    tau = r * cp
    settled = rest + current * r
    decay = math.exp(-span / tau)
    area = (settled - rest) * span + (v - settled) * tau * (1.0 - decay)
    return settled + (v - settled) * decay, area


@numba.njit(cache=False)
def _c_segment(v, start, current, span, cint, vdd):
    """vi after SPAN of CURRENT into CINT, clamped to the rails, and its integral of (vi - START)."""
    if span <= 0.0:
        return v, 0.0
    end = v + current * span / cint
    area = (v - start) * span + 0.5 * current / cint * span * span
    if end > vdd:
        end = vdd
    elif end < 0.0:
        end = 0.0
    return end, area


@numba.njit(cache=False)
def advance(state, code, reference, rate, preset, enable, cycles, stride,
            bank, vi_codes, vi_poly, scalars, temperatures, vdd, centre, low, high,
            trace, events):
    """Run CYCLES reference cycles from STATE, which is updated in place.

    Every STRIDE cycles the row (e, vi, vp, temperature) is written to TRACE.
    Each slip and each monitor flag change is written to EVENTS as (cycle,
    kind). Returns the number of events written.
    """
    period = 1.0 / reference
    written = 0
    p = np.zeros(scalars.shape[1])
    w = np.zeros(3)
    for k in range(cycles):
        if k % stride == 0 and k // stride < trace.shape[0]:
            row = k // stride
            trace[row, 0] = state[E]
            trace[row, 1] = state[VI]
            trace[row, 2] = state[VP]
            trace[row, 3] = state[TEMPERATURE]

        # Parameters at this cycle's temperature
        if k == 0 or rate != 0.0:
            _fill_weights(state[TEMPERATURE], temperatures, w)
            for m in range(scalars.shape[1]):
                p[m] = w[0] * scalars[0, m] + w[1] * scalars[1, m] + w[2] * scalars[2, m]
        error = state[E]
        vp = state[VP]
        vi = state[VI]
        if preset:
            vi = p[VI_PRESET]

        # 1. PFD pulses
        lead = abs(error)
        overlap = p[RESET]
        rest = max(period - lead - overlap, 0.0)

        # 2. Pump currents in each segment
        ip_lead = 0.0
        ii_lead = 0.0
        ip_overlap = 0.0
        ii_overlap = 0.0
        if enable:
            if error >= 0.0:
                ip_lead = p[IP_UP]
                ii_lead = p[II_UP]
            else:
                ip_lead = -p[IP_DN]
                ii_lead = -p[II_DN]
            ip_overlap = p[IP_UP] - p[IP_DN] + p[QP_OFFSET] / overlap
            ii_overlap = p[II_UP] - p[II_DN] + p[QI_OFFSET] / overlap

        # 3. vi on Cint with its leakage
        start = vi
        area_i = 0.0
        if not preset:
            vi, a1 = _c_segment(vi, start, ii_lead - p[LEAK], lead, p[CINT], vdd)
            vi, a2 = _c_segment(vi, start, ii_overlap - p[LEAK], overlap, p[CINT], vdd)
            vi, a3 = _c_segment(vi, start, -p[LEAK], rest, p[CINT], vdd)
            area_i = a1 + a2 + a3

        # 4. vp on R parallel Cp, closed form on each segment
        vp, b1 = _rc_segment(vp, ip_lead, lead, p[R], p[CP], p[V_REST])
        vp, b2 = _rc_segment(vp, ip_overlap, overlap, p[R], p[CP], p[V_REST])
        vp, b3 = _rc_segment(vp, 0.0, rest, p[R], p[CP], p[V_REST])
        area_p = b1 + b2 + b3

        # 5. Oscillator phase advance over the period
        u, du = _inverse_square(code, start, w, bank, vi_codes, vi_poly, centre, low, high)
        f = u**-0.5
        ki = -0.5 * f**3 * du
        kp = p[KP] * (f / p[KP_REFERENCE])**3
        advance_cycles = f * period + ki * area_i + kp * area_p

        # 6. Divider
        error = error + (RATIO - advance_cycles) / (RATIO * reference)

        # 7. Slips
        if error >= period or error <= -period:
            kind = LOST_EDGE if error > 0 else EXTRA_EDGE
            error -= period if error > 0 else -period
            state[SLIPS] += -1.0 if kind == LOST_EDGE else 1.0
            if written < events.shape[0]:
                events[written, 0] = state[CYCLE] + k
                events[written, 1] = kind
                written += 1

        # Monitor flags with their release levels
        if state[HIGH] == 0.0 and vi >= p[TRIP_HIGH]:
            state[HIGH] = 1.0
            kind = HIGH_SET
        elif state[HIGH] == 1.0 and vi < p[RELEASE_HIGH]:
            state[HIGH] = 0.0
            kind = HIGH_CLEAR
        elif state[LOW] == 0.0 and vi <= p[TRIP_LOW]:
            state[LOW] = 1.0
            kind = LOW_SET
        elif state[LOW] == 1.0 and vi > p[RELEASE_LOW]:
            state[LOW] = 0.0
            kind = LOW_CLEAR
        else:
            kind = 0
        if kind and written < events.shape[0]:
            events[written, 0] = state[CYCLE] + k
            events[written, 1] = kind
            written += 1

        state[E] = error
        state[VP] = vp
        state[VI] = vi
        state[TEMPERATURE] += rate * period
    state[CYCLE] += cycles
    return written


class Trace:
    """Rows of one run: cycle, e (s), vi, vp (V), temperature (C), and its events."""

    def __init__(self, start, stride, rows, events, flags=(0, 0)):
        self.start = start
        self.initial_flags = flags
        self.stride = stride
        self.cycle = start + stride * np.arange(rows.shape[0])
        self.error, self.vi, self.vp, self.temperature = rows.T
        self.events = events

    def slips(self):
        kinds = self.events[:, 1]
        return int(np.sum(kinds == EXTRA_EDGE) - np.sum(kinds == LOST_EDGE))

    def slip_count(self):
        kinds = self.events[:, 1]
        return int(np.sum((kinds == EXTRA_EDGE) | (kinds == LOST_EDGE)))

    def flags_raised(self):
        kinds = self.events[:, 1]
        return int(np.sum((kinds == HIGH_SET) | (kinds == LOW_SET)))


class Loop:
    """The loop at one reference frequency, with its state between runs."""

    def __init__(self, parameters, reference, temperature, code):
        self.tables = Tables(parameters)
        self.reference = float(reference)
        self.code = int(code)
        scalars = self.tables.at(temperature)
        self.state = np.zeros(8)
        self.state[E] = 0.0
        self.state[VP] = scalars["v_rest_v"]
        self.state[VI] = scalars["vi_preset_v"]
        self.state[TEMPERATURE] = float(temperature)

    @property
    def period(self):
        return 1.0 / self.reference

    def frequency(self):
        return self.tables.frequency(self.code, self.state[VI], self.state[VP], self.state[TEMPERATURE])

    def run(self, cycles, rate=0.0, preset=False, enable=True, stride=1):
        """Advance CYCLES reference cycles; RATE is the temperature's slope in C/s."""
        cycles = int(cycles)
        if cycles < 1 or stride < 1:
            raise ValueError("cycles and stride must be at least 1")
        if not 0 <= self.code < CODES:
            raise ValueError(f"bank code {self.code} out of range")
        rows = np.zeros(((cycles + stride - 1) // stride, 4))
        # A cycle writes at most one slip and one monitor event. The spare row
        # stays empty, so a full buffer can only mean an event was lost.
        events = np.zeros((2 * cycles + 1, 2))
        start = int(self.state[CYCLE])
        flags = (int(self.state[HIGH]), int(self.state[LOW]))
        t = self.tables
        written = advance(self.state, self.code, self.reference, float(rate), bool(preset), bool(enable),
                          cycles, int(stride), t.bank, t.vi_codes, t.vi_poly, t.scalars,
                          t.temperatures, t.vdd, t.centre, t.span[0], t.span[1], rows, events)
        if written >= events.shape[0]:
            raise RuntimeError(f"{written} events in {cycles} cycles: the event buffer is full")
        return Trace(start, stride, rows, events[:written].astype(np.int64), flags)


# LOCK DETECTOR INPUT

def half_counts(trace, period, phase=0.5):
    """fb_half rising edges in each ref_half cycle of a trace taken with stride 1.

    fb edges sit at k T + e_k, one a cycle, with none in a cycle that lost an
    edge and two in one that gained one. fb_half rises on every second fb
    edge, offset by PHASE of a ref_half cycle from the ref_half edges.
    """
    if trace.stride != 1:
        raise ValueError("half_counts needs a trace of every cycle")
    cycles = trace.cycle.size
    count = np.ones(cycles, dtype=np.int64)
    cycle, kind = trace.events[:, 0] - trace.start, trace.events[:, 1]
    np.subtract.at(count, cycle[kind == LOST_EDGE], 1)
    np.add.at(count, cycle[kind == EXTRA_EDGE], 1)
    times = np.repeat((trace.cycle - trace.start) * period + trace.error, count)
    extra = np.nonzero(np.repeat(count, count) == 2)[0][::2]
    times[extra] -= period
    times = np.sort(times)
    offset = int(round(2 * phase)) % 2
    halves = times[np.arange(times.size) % 2 == offset]
    windows = np.arange(0, cycles + 1, 2) * period
    return np.diff(np.searchsorted(halves, windows))


def flag_series(trace, cycles=None):
    """vi_hi and vi_lo at the end of each cycle of a trace, from its events."""
    cycles = trace.cycle.size * trace.stride if cycles is None else cycles
    series = []
    for flag, (set_kind, clear_kind) in enumerate(((HIGH_SET, HIGH_CLEAR), (LOW_SET, LOW_CLEAR))):
        step = np.zeros(cycles + 1, dtype=np.int64)
        step[0] = trace.initial_flags[flag]
        cycle, kind = trace.events[:, 0] - trace.start, trace.events[:, 1]
        np.add.at(step, cycle[kind == set_kind], 1)
        np.subtract.at(step, cycle[kind == clear_kind], 1)
        series.append(np.cumsum(step)[:cycles].astype(bool))
    return series


def half_flags(flags):
    """A flag seen in either cycle of each ref_half cycle."""
    flags = np.asarray(flags, dtype=bool)
    pairs = flags[:flags.size // 2 * 2].reshape(-1, 2)
    return pairs.any(axis=1)


# LINEAR LOOP AT AN OPERATING POINT

def linear_loop(tables, code, vi, temperature, reference):
    """The sampled linear loop with the local gains and the measured currents."""
    ki, kp, _ = tables.gains(code, vi, temperature)
    p = tables.at(temperature)
    return linear.Loop(ip=0.5 * (p["ip_up_a"] + p["ip_dn_a"]), r=p["r_ohm"], cp=p["cp_f"], kp=kp,
                       ii=0.5 * (p["ii_up_a"] + p["ii_dn_a"]), cint=p["cint_f"], ki=ki,
                       n=RATIO, period=1.0 / reference, delay=p["reset_s"])


class StepResponse:
    """The model's own jitter transfer, from a small phase step at its present state.

    The error after a reference phase step is step z/(z-1) / (1 + L(z)), so the
    jitter transfer L/(1+L) follows from the error's z-transform on the unit
    circle once the error has decayed. The loop's state is left as it was.
    """

    def __init__(self, loop, step=1e-13, cycles=20000):
        saved = loop.state.copy()
        loop.state[E] += step
        trace = loop.run(cycles)
        loop.state[:] = saved
        self.error = trace.error - saved[E]
        self.step = step
        self.reference = loop.reference
        if abs(self.error[-1]) > 1e-3 * step:
            raise ValueError("the step has not decayed within the run")

    def transfer(self, frequencies):
        f = np.atleast_1d(np.asarray(frequencies, dtype=float))
        k = np.arange(self.error.size)
        z = np.exp(2j * np.pi * f / self.reference)
        transform = np.array([np.sum(self.error * zz**-k) for zz in z])
        return 1 - (1 - 1 / z) * transform / self.step

    def bandwidth(self):
        grid = np.logspace(4, np.log10(0.5 * self.reference), 200)
        magnitude = np.abs(self.transfer(grid))
        below = np.nonzero(magnitude < 2**-0.5)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("no -3 dB point below half the reference rate")
        k = below[0]
        return optimize.brentq(lambda f: abs(self.transfer(f)[0]) - 2**-0.5, grid[k - 1], grid[k],
                               xtol=1.0)

    def peaking_db(self):
        grid = np.logspace(4, np.log10(0.5 * self.reference), 400)
        return float(20 * np.log10(np.max(np.abs(self.transfer(grid)))))


# SYSTEMVERILOG PARAMETERS

def write_include(parameters, temperature, path):
    """Write the SystemVerilog parameter include of one fitted temperature."""
    validate(parameters)
    if temperature not in TEMPERATURES:
        raise ParameterError(f"{temperature} C is not a fitted temperature")
    table = parameters[f"{temperature}"]
    lines = [f"// Model parameters at {temperature} C from {parameters['run']}, "
             "written by tomvara/model.py",
             f"localparam real VDD = {parameters['vdd']:.9e};",
             f"localparam real VI_CENTRE = {parameters['vi_centre_v']:.9e};",
             f"localparam real VI_LOW = {parameters['vi_span_v'][0]:.9e};",
             f"localparam real VI_HIGH = {parameters['vi_span_v'][1]:.9e};",
             f"localparam int VI_CODES = {len(parameters['vi_codes'])};",
             f"localparam int VI_ORDER = {len(table['vi_poly'][0]) - 1};"]
    lines.append("localparam real VI_CODE [VI_CODES] = '{"
                 + ", ".join(f"{c:.1f}" for c in parameters["vi_codes"]) + "};")
    lines.append("localparam real BANK_HZ [16] = '{" + ", ".join(f"{f:.9e}" for f in table["bank_hz"]) + "};")
    rows = ["'{" + ", ".join(f"{c:.9e}" for c in poly) + "}" for poly in table["vi_poly"]]
    lines.append("localparam real VI_POLY [VI_CODES][VI_ORDER+1] = '{" + ", ".join(rows) + "};")
    for key in SCALARS:
        lines.append(f"localparam real {key.upper()} = {table[key]:.9e};")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
