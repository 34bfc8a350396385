import numpy as np
import pytest

from tomvara import ldo

FREQUENCY = np.logspace(3, 8, 401)
S = 2j * np.pi * FREQUENCY


def two_pole(gain=1000.0, first=10e3, second=20e6):
    return gain / ((1 + S / (2 * np.pi * first)) * (1 + S / (2 * np.pi * second)))


def probe_runs(amplifier, driver, load):
    """Probe readings of a loop broken between a driver and its load.

    The forward side is a Thevenin source -AMPLIFIER v_return behind DRIVER
    (Ohm); the return side is LOAD (Ohm), so the loop gain with loading is
    AMPLIFIER LOAD / (LOAD + DRIVER).
    """
    # voltage run: one current through driver and load
    returned = 1.0
    forward = -amplifier * returned - returned / load * driver
    # current run: 1 A into the joined node of voltage v
    node = 1.0 / ((1 + amplifier) / driver + 1 / load)
    into_return = node / load
    return ldo.voltage_ratio(forward, returned), ldo.current_ratio(into_return)


# MIDDLEBROOK'S DOUBLE INJECTION

def test_double_injection_gives_the_loaded_loop_gain():
    amplifier = two_pole()
    driver = 300.0 / (1 + S * 300.0 * 1e-12)
    load = 5e3 + 0 * S
    tv, ti = probe_runs(amplifier, driver, load)
    expected = amplifier * load / (load + driver)
    assert np.allclose(ldo.middlebrook(tv, ti), expected, rtol=1e-9)


def test_voltage_run_alone_overstates_a_loaded_loop():
    amplifier = two_pole()
    driver, load = 1e3 + 0 * S, 1e3 + 0 * S
    tv, _ = probe_runs(amplifier, driver, load)
    assert abs(tv[0]) > 1.9 * abs(ldo.middlebrook(*probe_runs(amplifier, driver, load))[0])


# MARGIN

def test_margin_of_a_two_pole_loop():
    loop = two_pole()
    crossover, phase_margin = ldo.margin(FREQUENCY, loop)
    # exact crossover of gain 1000, poles at 10 kHz and 20 MHz
    omega = np.sqrt(np.roots([1, (2 * np.pi * 10e3) ** 2 + (2 * np.pi * 20e6) ** 2,
                              (2 * np.pi * 10e3) ** 2 * (2 * np.pi * 20e6) ** 2 * (1 - 1000 ** 2)]).max())
    expected = 180 - np.degrees(np.arctan(omega / (2 * np.pi * 10e3)) + np.arctan(omega / (2 * np.pi * 20e6)))
    assert crossover == pytest.approx(omega / 2 / np.pi, rel=5e-3)
    assert phase_margin == pytest.approx(expected, abs=0.3)


def test_margin_follows_phase_past_180():
    delay = np.exp(-S * 20e-9)
    loop = two_pole(first=10e3, second=5e6) * delay
    _, phase_margin = ldo.margin(FREQUENCY, loop)
    assert phase_margin < 0


def test_margin_refuses_positive_feedback():
    with pytest.raises(ldo.LoopError, match="positive feedback"):
        ldo.margin(FREQUENCY, -two_pole())


def test_margin_refuses_a_loop_that_never_crosses():
    with pytest.raises(ldo.LoopError, match="stays above one"):
        ldo.margin(FREQUENCY, two_pole(gain=1e9))


def test_margin_refuses_a_loop_below_one():
    with pytest.raises(ldo.LoopError, match="not above one"):
        ldo.margin(FREQUENCY, two_pole(gain=0.5))


# REJECTION

def test_least_rejection_inside_the_band():
    # a dip to 22 dB at 2 MHz on a 40 dB floor
    notch = 2e6
    transfer = 0.01 + 0.07 / (1 + ((np.log10(FREQUENCY) - np.log10(notch)) / 0.05) ** 2)
    least, where = ldo.least_rejection(FREQUENCY, transfer)
    assert where == pytest.approx(notch, rel=0.03)
    assert least == pytest.approx(-20 * np.log10(0.08), abs=0.05)


def test_least_rejection_at_a_band_edge():
    # rejection falls with frequency, so the band's top edge is the least
    transfer = S / (2 * np.pi * 1e9)
    least, where = ldo.least_rejection(FREQUENCY, transfer)
    assert where == 10e6
    assert least == pytest.approx(40.0, abs=1e-6)


def test_band_outside_the_sweep_is_refused():
    with pytest.raises(ldo.LoopError, match="outside the sweep"):
        ldo.least_rejection(FREQUENCY[FREQUENCY > 20e3], 0.01 + 0 * S[FREQUENCY > 20e3])


def test_magnitude_between_points():
    impedance = 1 / (S * 600e-12)
    assert ldo.magnitude_at(FREQUENCY, impedance, 3e6) == pytest.approx(1 / (2 * np.pi * 3e6 * 600e-12), rel=1e-6)


# FILES

def test_read_complex(tmp_path):
    path = tmp_path / "sweep.dat"
    rows = [[1e3, 1.0, -0.5, 1e3, 2.0, 0.25], [1e4, 0.5, -0.25, 1e4, 1.0, 0.5]]
    np.savetxt(path, rows)
    frequency, (first, second) = ldo.read_complex(path, 2)
    assert list(frequency) == [1e3, 1e4]
    assert first[1] == 0.5 - 0.25j and second[0] == 2.0 + 0.25j


def test_read_complex_refuses_a_wrong_width(tmp_path):
    path = tmp_path / "sweep.dat"
    np.savetxt(path, [[1e3, 1.0, 0.0], [1e4, 1.0, 0.0]])
    with pytest.raises(ldo.LoopError, match="expected 6 columns"):
        ldo.read_complex(path, 2)


def test_read_complex_refuses_a_missing_file(tmp_path):
    with pytest.raises(ldo.LoopError, match="missing"):
        ldo.read_complex(tmp_path / "none.dat", 1)
