import dataclasses

import numpy as np
import pytest

from tomvara import linear
from tomvara.linear import FIRST_CUT


def second_order(crossover_hz, ratio):
    """FIRST_CUT with no ripple pole, retuned to a crossover and a zero ratio."""
    wc = 2 * np.pi * crossover_hz
    loop = dataclasses.replace(FIRST_CUT, cp=0.0, kp=wc * FIRST_CUT.n / (FIRST_CUT.ip * FIRST_CUT.r))
    ki = wc / ratio * loop.cint * loop.ip * loop.r * loop.kp / loop.ii
    return dataclasses.replace(loop, ki=ki)


# FREQUENCY DOMAIN

def test_second_order_bandwidth_known_answer():
    # A second-order type-II loop has its -3 dB point at
    # wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)), which is 1.161 wc
    # at wc/wz = 6.09. A 1 kHz crossover keeps the half-period delay below
    # 0.01 degree.
    loop = second_order(1e3, 6.09)
    assert loop.crossover_rate / loop.zero_rate == pytest.approx(6.09)
    assert linear.bandwidth(loop) / 1e3 == pytest.approx(1.161, rel=1e-3)
    assert linear.bandwidth(loop, sampled=True) / 1e3 == pytest.approx(1.161, rel=1e-3)


def test_first_cut_figures():
    # The first cut was sized for 1.6 MHz, 2.0 MHz, 78 degrees and 0.5 dB,
    # rounded figures from a hand calculation. The sampled form lands about
    # 4 % below the half-period one, so both are held within 15 %.
    assert linear.crossover(FIRST_CUT) == pytest.approx(1.6e6, rel=0.15)
    assert linear.phase_margin(FIRST_CUT) == pytest.approx(78, rel=0.15)
    for sampled in (False, True):
        assert linear.bandwidth(FIRST_CUT, sampled) == pytest.approx(2.0e6, rel=0.15)
        assert linear.peaking_db(FIRST_CUT, sampled) == pytest.approx(0.5, rel=0.15)


def test_rates_of_the_first_cut():
    assert FIRST_CUT.crossover_rate == pytest.approx(1e7)
    assert FIRST_CUT.zero_rate / (2 * np.pi) == pytest.approx(119.4e3, rel=1e-3)
    assert FIRST_CUT.tau == pytest.approx(9.5e-9, rel=1e-9, abs=0)


def test_open_loop_asymptotes():
    low = 1e3
    expected = FIRST_CUT.ii * FIRST_CUT.ki / (FIRST_CUT.cint * FIRST_CUT.n * (2 * np.pi * low)**2)
    assert abs(linear.open_loop(low, FIRST_CUT)) == pytest.approx(expected, rel=1e-3)
    lead = np.degrees(np.arctan(2 * np.pi * low / FIRST_CUT.zero_rate))
    assert np.degrees(np.angle(linear.open_loop(low, FIRST_CUT))) == pytest.approx(-180 + lead, abs=0.01)


def test_open_loop_carries_half_a_period_of_delay():
    loop = second_order(1.6e6, 13.3)
    f = 20e6
    w = 2 * np.pi * f
    expected = -90 - np.degrees(np.arctan(loop.zero_rate / w)) - np.degrees(w * loop.period / 2)
    assert np.degrees(np.angle(linear.open_loop(f, loop))) == pytest.approx(expected, abs=0.01)
    assert abs(linear.open_loop(f, loop)) == pytest.approx(np.hypot(1, loop.zero_rate / w) * 1.6e6 / f)


def test_jitter_transfer_is_one_in_band_and_falls_out_of_band():
    for sampled in (False, True):
        transfer = np.abs(linear.closed_loop([1e3, 30e6], FIRST_CUT, sampled))
        assert transfer[0] == pytest.approx(1.0, abs=1e-4)
        assert transfer[1] < 0.1


@pytest.mark.parametrize("slower", [10, 100])
def test_sampled_and_half_period_forms_converge_for_a_slow_loop(slower):
    # The two forms differ by about 4 % at the first cut's crossover, and the
    # difference scales with crossover times period.
    loop = dataclasses.replace(FIRST_CUT, kp=FIRST_CUT.kp / slower, ki=FIRST_CUT.ki / slower**2)
    f = np.logspace(2, np.log10(2 * linear.bandwidth(loop)), 50)
    assert np.abs(linear.closed_loop(f, loop, True)) == pytest.approx(
        np.abs(linear.closed_loop(f, loop)), rel=0.04 / slower)


def test_peaking_follows_the_zero_ratio():
    low_kp = dataclasses.replace(FIRST_CUT, kp=0.75 * FIRST_CUT.kp)
    high_kp = dataclasses.replace(FIRST_CUT, kp=1.25 * FIRST_CUT.kp)
    assert linear.peaking_db(low_kp) > linear.peaking_db(FIRST_CUT) > linear.peaking_db(high_kp)
    assert linear.bandwidth(low_kp) < linear.bandwidth(FIRST_CUT) < linear.bandwidth(high_kp)


def test_phase_margin_is_read_at_the_crossover():
    for loop in (FIRST_CUT, dataclasses.replace(FIRST_CUT, delay=1e-9)):
        gain = linear.open_loop(linear.crossover(loop), loop)
        assert abs(gain) == pytest.approx(1.0)
        assert linear.phase_margin(loop) == pytest.approx(180 + np.degrees(np.angle(gain)), abs=1e-6)


def test_delay_lowers_phase_margin():
    delayed = dataclasses.replace(FIRST_CUT, delay=1e-9)
    lost = linear.phase_margin(FIRST_CUT) - linear.phase_margin(delayed)
    assert lost == pytest.approx(360 * linear.crossover(FIRST_CUT) * 1e-9, rel=1e-6)
    assert linear.peaking_db(delayed, True) > linear.peaking_db(FIRST_CUT, True)


@pytest.mark.parametrize("change", [
    {"ip": 0.0}, {"r": -1.0}, {"cp": -1e-15}, {"kp": np.nan}, {"n": 0},
    {"period": np.inf}, {"delay": -1e-12}, {"delay": 8e-9},
])
def test_bad_parameters(change):
    with pytest.raises(ValueError):
        dataclasses.replace(FIRST_CUT, **change)


# STEP RESPONSE

def test_phase_step_decays_from_a_lagging_start():
    time, error = linear.step_response(FIRST_CUT, 300e-12, 0.0, 400)
    assert time[1] == pytest.approx(8e-9, rel=1e-9, abs=0)
    assert error[0] == pytest.approx(300e-12, rel=1e-9, abs=0)
    assert 0 < error[1] < error[0]
    assert np.max(np.abs(error[time > 2e-6])) < 10e-12


def test_fast_oscillator_makes_feedback_lead():
    time, error = linear.step_response(FIRST_CUT, 0.0, 5e6, 500)
    assert error[0] == 0.0
    assert error[1] == pytest.approx(-5e6 * 8e-9 / 4e9, rel=1e-9, abs=0)
    assert np.argmin(error) > 1
    assert np.max(np.abs(error[time > 3.5e-6])) < 0.1 * np.max(np.abs(error))


def test_slow_oscillator_makes_feedback_lag():
    _, error = linear.step_response(FIRST_CUT, 0.0, -5e6, 100)
    assert error[1] == pytest.approx(5e6 * 8e-9 / 4e9, rel=1e-9, abs=0)


def test_first_cycle_of_the_proportional_path():
    # With Cp = 0 the proportional path is a frequency pulse of Kp Ip R for the
    # pulse width, so one cycle removes Ip R Kp T / N of every second of error.
    loop = dataclasses.replace(FIRST_CUT, cp=0.0, ki=1e-9)
    _, error = linear.step_response(loop, 10e-12, 0.0, 2)
    assert error[1] == pytest.approx(10e-12 * (1 - loop.crossover_rate * loop.period), rel=1e-6, abs=0)


def test_first_cycle_of_a_wide_pulse():
    # A 1 ns pulse is a tenth of R Cp, so the exact sums below differ from
    # the small-signal ones by several percent.
    loop = dataclasses.replace(FIRST_CUT, delay=0.5e-9)
    width, period, tau = 1e-9, loop.period, loop.tau
    rest = period - loop.delay - width
    during = loop.ip * loop.r * (width - tau * (1 - np.exp(-width / tau)))
    after = loop.ip * loop.r * (1 - np.exp(-width / tau)) * tau * (1 - np.exp(-rest / tau))
    ramp = loop.ii / loop.cint
    integral = ramp * (width**2 / 2 + width * rest)
    advance = (loop.kp * (during + after) + loop.ki * integral) * period / loop.n
    _, error = linear.step_response(loop, width, 0.0, 2)
    assert error[1] == pytest.approx(width - advance, rel=1e-9, abs=0)


@pytest.mark.parametrize("delay", [0.0, 1e-9])
def test_step_response_matches_the_discrete_loop_gain(delay):
    # The z-transform of the small-signal phase step, taken outside the unit
    # circle so that it converges, must equal step / (1 + L(z)).
    loop = dataclasses.replace(FIRST_CUT, delay=delay)
    step = 1e-14
    _, error = linear.step_response(loop, step, 0.0, 4000)
    k = np.arange(error.size)
    for z in 1.01 * np.exp(1j * np.array([0.01, 0.1, 0.5, 2.0])):
        transform = np.sum(error * z**-k)
        expected = step * z / (z - 1) / (1 + linear.discrete_open_loop(z, loop))
        assert transform == pytest.approx(expected, rel=1e-4, abs=0)


def test_step_response_leaves_the_linear_range():
    with pytest.raises(ValueError):
        linear.step_response(FIRST_CUT, 9e-9, 0.0, 10)
