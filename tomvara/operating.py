"""Operating point of the loop at one corner from the oscillator's own runs."""
import numpy as np

from tomvara import oscillator

REFERENCE = 125e6
REFERENCE_LOW = 121.875e6       # the specification's range
REFERENCE_HIGH = 128.125e6
RATIO = 32
CODES = 16
WINDOW = 0.4          # vi span of the fit about vi's centre, past the vi monitor's trips
VI_POINTS = 11
VI_ORDER = 5
VP_STEP = 0.15
SCOUT_CODES = (3, 7, 11)


def window(setup):
    """Half-span in V of the fit about vi's centre; the window is on vosc, so the supply does not scale it."""
    return WINDOW


def nearest_code(setup, target):
    """Bank code nearest TARGET with both controls at rest, and the centres measured on the way.

    Frequency falls as the code rises, so a first run on SCOUT_CODES brackets
    the target and a second runs only the codes inside that bracket.
    """
    rest = (setup.vi_centre, setup.vp_rest)
    scouted = oscillator.measure(setup, [(code, *rest) for code in SCOUT_CODES], "scout")
    if np.any(np.diff(scouted) >= 0):
        raise oscillator.OscillatorError(f"frequency does not fall over codes {SCOUT_CODES}")
    centres = dict(zip(SCOUT_CODES, scouted.tolist()))
    above = [code for code in SCOUT_CODES if centres[code] >= target]
    below = [code for code in SCOUT_CODES if centres[code] < target]
    low = max(above) if above else 0
    high = min(below) if below else CODES - 1
    others = [code for code in range(low, high + 1) if code not in centres]
    centres.update(zip(others, oscillator.measure(setup, [(code, *rest) for code in others], "centres").tolist()))
    code = min(centres, key=lambda c: abs(centres[c] - target))
    return code, dict(sorted(centres.items()))


def tuning_fit(setup, target=RATIO * REFERENCE):
    """Pick the bank code nearest TARGET with both controls at rest and fit f(vi, vp) on it.

    Frequency is a quintic in vi over the whole fitted span and a quadratic in
    vp about its rest, each from the oscillator's transistor runs at this corner,
    with the tail on the bias cell and both controls on their filters.
    """
    code, centres = nearest_code(setup, target)
    return code_fit(setup, code, target, centres)


def code_fit(setup, code, target=RATIO * REFERENCE, centres=None, temperature=None, name="fit"):
    """f(vi, vp) on CODE as tuning_fit fits it, at the corner or at TEMPERATURE (C).

    CENTRES gives the codes' centres measured on the way; without them the
    code's own run with both controls at rest stands for its centre.
    """
    mid, rest = setup.vi_centre, setup.vp_rest
    span = window(setup)

    vi_offsets = np.linspace(-span, span, VI_POINTS)
    vp_offsets = np.array([-VP_STEP, VP_STEP])
    points = [(code, mid + dv, rest) for dv in vi_offsets] + [(code, mid, rest + dv) for dv in vp_offsets]
    freqs = oscillator.measure(setup, points, name, temperature)
    vi_freqs = freqs[:VI_POINTS]
    if centres is None:
        centres = {code: float(vi_freqs[VI_POINTS // 2])}
    vi_poly = np.polyfit(vi_offsets, vi_freqs, VI_ORDER)
    residual = vi_freqs - np.polyval(vi_poly, vi_offsets)
    centre = np.polyval(vi_poly, 0.0)
    vp_poly = np.polyfit([-VP_STEP, 0.0, VP_STEP], [freqs[-2], centre, freqs[-1]], 2)
    vp_poly[-1] = 0.0
    return {
        "code": code,
        "target_hz": target,
        "centres_hz": {str(c): f for c, f in centres.items()},
        "vi_span_v": span,
        "vi_offsets_v": vi_offsets.tolist(),
        "vi_hz": vi_freqs.tolist(),
        "vi_residual_hz": float(np.max(np.abs(residual))),
        "vi_poly": vi_poly.tolist(),
        "vp_poly": vp_poly.tolist(),
        "ki_hz_per_v": float(np.polyval(np.polyder(vi_poly), 0.0)),
        "kp_hz_per_v": float(vp_poly[-2]),
    }


def vi_for(fit, setup, frequency):
    """vi at which the fit gives FREQUENCY with vp at rest, inside the fitted span only."""
    span = fit.get("vi_span_v", window(setup))
    grid = np.linspace(-span, span, 6001)
    error = np.abs(np.polyval(fit["vi_poly"], grid) - frequency)
    best = int(np.argmin(error))
    if best in (0, grid.size - 1):
        raise ValueError(f"{frequency / 1e9:.4f} GHz lies outside code {fit['code']}'s fitted span")
    return setup.vi_centre + grid[best]
