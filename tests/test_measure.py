import numpy as np
import pytest

from tomvara import measure
from tomvara.measure import MeasureError

PERIOD = 8e-9


def uneven_time(stop, points, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def pulse_train(time, period, width, edge=5e-12, delay=1e-9, high=1.0):
    """Trapezoid pulses whose half-height width is WIDTH."""
    phase = np.mod(time - delay, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((width + edge / 2 - phase) / edge, 0, 1)
    tail = np.clip((phase - (period - edge / 2)) / edge, 0, 1)
    return high * np.maximum(np.minimum(rise, fall), tail)


# EDGES AND FREQUENCY

def test_frequency_of_unevenly_sampled_sine():
    time = uneven_time(50e-9, 200 * 50)
    value = 0.3 + 0.4 * np.sin(2 * np.pi * 4e9 * time)
    assert measure.frequency(time, value) == pytest.approx(4e9, rel=1e-6)


def test_frequency_after_start():
    time = uneven_time(40e-9, 8000)
    value = np.where(time < 20e-9, np.sin(2 * np.pi * 1e9 * time), np.sin(2 * np.pi * 2e9 * time))
    assert measure.frequency(time, value, level=0.0, start=21e-9) == pytest.approx(2e9, rel=1e-5)


def test_edges_are_rising_crossings_of_the_level():
    f = 125e6
    time = uneven_time(10 / f, 10 * 400)
    rising = measure.edges(time, np.cos(2 * np.pi * f * time), 0.0)
    assert rising == pytest.approx((np.arange(10) + 0.75) / f, abs=1e-13)

    rising = measure.edges(time, np.sin(2 * np.pi * f * time), 0.5)
    assert rising[0] == pytest.approx(1 / (12 * f), rel=1e-4, abs=0)


def test_crossings_by_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(time, value, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.25, "up")


def test_frequency_needs_cycles():
    time = np.linspace(0, 2e-9, 200)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.sin(2 * np.pi * 1e9 * time))


# PHASE ERROR

def test_lagging_feedback_is_positive():
    ref = PERIOD * np.arange(40)
    assert measure.phase_error(ref, ref + 50e-12) == pytest.approx(np.full(40, 50e-12), abs=1e-18)
    assert measure.phase_error(ref, ref - 50e-12) == pytest.approx(np.full(40, -50e-12), abs=1e-18)


def test_phase_error_pairs_each_edge():
    ref = PERIOD * np.arange(4)
    error = np.array([30e-12, -70e-12, 10e-12, 3e-9])
    fb = np.concatenate(([-PERIOD], ref + error, [5 * PERIOD]))
    assert measure.phase_error(ref, fb) == pytest.approx(error, abs=1e-18)


def test_phase_error_rejects_a_missing_feedback_edge():
    ref = PERIOD * np.arange(10)
    fb = np.delete(ref + 100e-12, 5)
    with pytest.raises(MeasureError):
        measure.phase_error(ref, fb)


def test_phase_error_rejects_half_a_period():
    ref = np.array([0.0, PERIOD])
    with pytest.raises(MeasureError):
        measure.phase_error(ref, np.array([-4.5e-9, 12.5e-9]))


def test_hold_error_takes_the_largest_magnitude_in_the_window():
    ref = PERIOD * np.arange(100)
    error = np.full(100, 5e-12)
    error[:60] = 200e-12
    error[80], error[90] = 30e-12, -50e-12
    assert measure.hold_error(ref, ref + error, last=32) == pytest.approx(50e-12, abs=1e-18)

    error[80], error[90] = -50e-12, 30e-12
    assert measure.hold_error(ref, ref + error, last=32) == pytest.approx(50e-12, abs=1e-18)

    error[80], error[90] = 50e-12, -30e-12
    assert measure.hold_error(ref, ref + error, last=32) == pytest.approx(50e-12, abs=1e-18)
    assert measure.hold_error(ref, ref + error, last=50) == pytest.approx(200e-12, abs=1e-18)


def test_hold_error_needs_enough_cycles():
    ref = PERIOD * np.arange(20)
    with pytest.raises(MeasureError):
        measure.hold_error(ref, ref + 1e-12, last=32)


# CHARGE AND POWER

def test_charge_of_a_pump_pulse():
    time = uneven_time(2e-9, 3000)
    current = pulse_train(time, 1.0, 100e-12, edge=10e-12, delay=0.5e-9, high=320e-6)
    assert measure.charge(time, current, 0.2e-9, 1.5e-9) == pytest.approx(32e-15, rel=1e-3, abs=0)

    current = pulse_train(time, 1.0, 200e-12, edge=10e-12, delay=0.5e-9, high=-24e-6)
    assert measure.charge(time, current, 0.2e-9, 1.5e-9) == pytest.approx(-4.8e-15, rel=1e-3, abs=0)


def test_charge_interpolates_at_the_window_ends():
    time = np.array([0.0, 0.3e-9, 0.7e-9, 1.0e-9])
    ramp = 1e-3 * time / 1e-9
    assert measure.charge(time, np.full(4, 1e-3), 0.1e-9, 0.65e-9) == pytest.approx(0.55e-12, rel=1e-9, abs=0)
    assert measure.charge(time, ramp, 0.1e-9, 0.65e-9) == pytest.approx(
        0.5e-3 * (0.65**2 - 0.1**2) * 1e-9, rel=1e-9, abs=0)


def test_charge_rejects_bad_windows():
    time = np.linspace(0, 1e-9, 11)
    current = np.ones(11)
    for start, stop in [(0.5e-9, 0.5e-9), (0.6e-9, 0.4e-9), (-1e-9, 0.5e-9), (0.5e-9, 2e-9),
                        (np.nan, 0.5e-9)]:
        with pytest.raises(MeasureError):
            measure.charge(time, current, start, stop)


def test_mean_power():
    time = uneven_time(40e-9, 20000)
    current = pulse_train(time, 4e-9, 2e-9, high=4e-3)
    assert measure.mean_power(time, 1.8, current, 2e-9, 38e-9) == pytest.approx(3.6e-3, rel=1e-3)

    voltage = np.full(time.size, 1.71)
    assert measure.mean_power(time, voltage, np.full(time.size, 2e-3), 0, 40e-9) == pytest.approx(3.42e-3)


# DUTY

def test_duty_of_a_thirty_percent_pulse():
    time = uneven_time(100e-9, 40000)
    value = pulse_train(time, 2e-9, 0.6e-9, edge=20e-12, delay=0.3e-9, high=1.8)
    assert measure.duty(time, value, 0.9) == pytest.approx(30.0, abs=1e-3)
    assert measure.duty(time, 1.8 - value, 0.9) == pytest.approx(70.0, abs=1e-3)


def test_duty_of_a_sine_above_its_mid_point():
    time = uneven_time(20e-9, 20 * 500)
    value = np.sin(2 * np.pi * 1e9 * time)
    assert measure.duty(time, value, 0.5) == pytest.approx(100 / 3, abs=1e-3)


def test_duty_after_start():
    time = uneven_time(40e-9, 20000)
    width = np.where(time < 20e-9, 0.8e-9, 1.2e-9)
    value = (np.mod(time, 2e-9) < width).astype(float)
    assert measure.duty(time, value, 0.5, start=20.5e-9) == pytest.approx(60.0, abs=0.2)
    assert measure.duty(time, value, 0.5) != pytest.approx(60.0, abs=1.0)


def test_duty_needs_a_whole_cycle():
    time = np.linspace(0, 10e-9, 10001)
    value = pulse_train(time, 2e-9, 1e-9, edge=20e-12)
    assert measure.duty(time[:3500], value[:3500], 0.5) == pytest.approx(50.0, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.duty(time[:2500], value[:2500], 0.5)
    with pytest.raises(MeasureError):
        measure.duty(time, value, 2.0)


# CYCLE COUNTS

def test_cycle_counts():
    fast = 10e-12 + 250e-12 * np.arange(4 * 32)
    slow = PERIOD * np.arange(5)
    assert list(measure.cycle_counts(fast, slow)) == [32, 32, 32, 32]
    assert list(measure.cycle_counts(np.delete(fast, 40), slow)) == [32, 31, 32, 32]
    assert list(measure.cycle_counts(np.delete(fast, 100), slow)) == [32, 32, 32, 31]


def test_cycle_counts_open_on_the_slow_edge():
    fast = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert list(measure.cycle_counts(fast, np.array([1.0, 3.0, 4.5]))) == [2, 2]


# MISSING OR GARBLED INPUT

TIME = np.linspace(0, 10e-9, 1001)
WAVE = np.sin(2 * np.pi * 1e9 * TIME)
REPEATED = np.concatenate((TIME[:500], TIME[499:-1]))
BACKWARDS = TIME.copy()
BACKWARDS[600] = 1e-9
BAD_WAVES = {
    "empty": (np.array([]), np.array([])),
    "one sample": (TIME[:1], WAVE[:1]),
    "nan value": (TIME, np.where(TIME > 5e-9, np.nan, WAVE)),
    "infinite time": (np.where(TIME > 5e-9, np.inf, TIME), WAVE),
    "shape mismatch": (TIME, WAVE[:-1]),
    "two dimensions": (TIME[:1000].reshape(10, 100), WAVE[:1000].reshape(10, 100)),
    "time goes back": (BACKWARDS, WAVE),
    "time repeats": (REPEATED, WAVE),
}


@pytest.mark.parametrize("case", BAD_WAVES)
@pytest.mark.parametrize("call", [
    lambda t, v: measure.crossings(t, v, 0.0),
    lambda t, v: measure.edges(t, v, 0.0),
    lambda t, v: measure.frequency(t, v),
    lambda t, v: measure.duty(t, v, 0.0),
    lambda t, v: measure.charge(t, v, 1e-9, 2e-9),
    lambda t, v: measure.mean_power(t, 1.8, v, 1e-9, 2e-9),
    lambda t, v: measure.mean_power(t, v, np.ones(t.shape), 1e-9, 2e-9),
], ids=["crossings", "edges", "frequency", "duty", "charge", "power_current", "power_voltage"])
def test_waveform_input_must_be_sound(case, call):
    time, value = BAD_WAVES[case]
    with pytest.raises(MeasureError):
        call(time, value)


def test_level_must_be_a_number():
    with pytest.raises(MeasureError):
        measure.edges(TIME, WAVE, np.nan)


EDGES = PERIOD * np.arange(40)
BAD_TRAINS = {
    "empty": np.array([]),
    "nan": np.where(EDGES > 100e-9, np.nan, EDGES),
    "unsorted": EDGES[::-1].copy(),
    "repeated": np.sort(np.concatenate((EDGES, EDGES[5:6]))),
    "two dimensions": EDGES.reshape(4, 10),
}


@pytest.mark.parametrize("case", BAD_TRAINS)
@pytest.mark.parametrize("call", [
    lambda good, bad: measure.phase_error(bad, good),
    lambda good, bad: measure.phase_error(good, bad),
    lambda good, bad: measure.hold_error(bad, good, last=8),
    lambda good, bad: measure.hold_error(good, bad, last=8),
    lambda good, bad: measure.cycle_counts(bad, good),
    lambda good, bad: measure.cycle_counts(good, bad),
], ids=["phase_ref", "phase_fb", "hold_ref", "hold_fb", "count_fast", "count_slow"])
def test_edge_trains_must_be_sound(case, call):
    with pytest.raises(MeasureError):
        call(EDGES + 20e-12, BAD_TRAINS[case])


# CENTRED COUNTS

def test_centred_counts_survive_a_slow_edge_on_a_fast_edge():
    fast = np.arange(0, 100) * 1.0
    slow = np.array([10.0, 42.0, 74.0])
    assert measure.centred_counts(fast, slow).tolist() == [32, 32]
    assert measure.centred_counts(fast, slow + 1e-9).tolist() == [32, 32]
    assert measure.centred_counts(fast, slow - 1e-9).tolist() == [32, 32]


def test_centred_counts_see_a_short_cycle_in_either_place():
    fast = np.arange(0, 100) * 1.0
    assert measure.centred_counts(fast, np.array([10.0, 41.0, 74.0])).tolist() == [31, 33]
    assert measure.centred_counts(fast, np.array([10.0, 43.0, 74.0])).tolist() == [33, 31]


def test_centred_counts_refuse_a_slow_edge_outside():
    with pytest.raises(measure.MeasureError):
        measure.centred_counts(np.arange(0, 10) * 1.0, np.array([2.0, 12.0]))
