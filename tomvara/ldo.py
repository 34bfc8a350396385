"""Loop gain, rejection and impedance figures of the oscillator supply regulator from .ac sweeps."""
import pathlib

import numpy as np

BAND = (10e3, 10e6)    # the specification's rejection band, Hz


class LoopError(ValueError):
    pass


def read_complex(path, columns):
    """Frequency and COLUMNS complex vectors from an ngspice wrdata file of an .ac sweep."""
    path = pathlib.Path(path)
    if not path.exists():
        raise LoopError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns or data.shape[0] < 2:
        raise LoopError(f"{path}: expected {3 * columns} columns of an .ac sweep, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: holds a value that is not a number")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency does not rise")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's double injection.

    VOLTAGE_RATIO is -v(forward side)/v(return side) with a voltage injected in
    series at the break, CURRENT_RATIO is -i(forward side)/i(return side) with a
    current injected into the node. The combination keeps the loading of both
    sides, so it is exact for a loop with a bilateral break.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def voltage_ratio(forward, returned):
    return -np.asarray(forward) / np.asarray(returned)


def current_ratio(returned, injected=1.0):
    """CURRENT_RATIO of middlebrook from the current into the return side, with
    INJECTED flowing into the node, so the forward side supplies the rest."""
    returned = np.asarray(returned)
    return -(returned - injected) / returned


def unwrapped_phase(values):
    """Phase in degrees, continuous along the sweep and starting within +-180."""
    return np.degrees(np.unwrap(np.angle(values)))


def log_interpolate(frequency, values, at):
    """VALUES (real) at frequency AT, linear in log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise LoopError(f"{at:g} Hz is outside the sweep's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def margin(frequency, loop):
    """Crossover frequency (Hz) and phase margin (deg) of LOOP.

    The loop gain must start above one and positive (negative feedback), and
    the crossover is its first fall through one. The margin is 180 degrees plus
    the unwrapped phase there.
    """
    loop = np.asarray(loop, dtype=complex)
    magnitude = 20 * np.log10(np.abs(loop))
    if magnitude[0] <= 0:
        raise LoopError(f"loop gain is {magnitude[0]:.1f} dB at {frequency[0]:g} Hz, not above one")
    if abs(np.angle(loop[0], deg=True)) > 90:
        raise LoopError(f"loop gain's phase is {np.angle(loop[0], deg=True):.0f} deg at {frequency[0]:g} Hz: "
                        "positive feedback or a reversed probe")
    below = np.nonzero(magnitude <= 0)[0]
    if not below.size:
        raise LoopError(f"loop gain stays above one up to {frequency[-1]:g} Hz")
    index = below[0]
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    crossover = 10 ** (low + fraction * (high - low))
    phase = unwrapped_phase(loop)
    at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return crossover, 180 + at


def rejection_db(transfer):
    """Rejection in dB of a supply-to-output transfer."""
    return -20 * np.log10(np.abs(np.asarray(transfer)))


def least_rejection(frequency, transfer, band=BAND):
    """Least rejection (dB) over BAND, the band's edges interpolated in, and its frequency."""
    low, high = band
    rejection = rejection_db(transfer)
    inside = (frequency > low) & (frequency < high)
    points = [(low, log_interpolate(frequency, rejection, low)),
              (high, log_interpolate(frequency, rejection, high))]
    points += list(zip(frequency[inside], rejection[inside]))
    where, least = min(points, key=lambda point: point[1])
    return least, where


def magnitude_at(frequency, values, at):
    """|VALUES| at AT, interpolated in log magnitude and log frequency."""
    return 10 ** log_interpolate(frequency, np.log10(np.abs(np.asarray(values))), at)
