import concurrent.futures

import numpy as np
import pytest

from tomvara import fits, levels, monitor, model
from tomvara.measure import MeasureError


class Supply:
    vdd = 1.8
    vosc = levels.VOSC
    vi_centre = levels.VI_CENTRE
    vp_rest = levels.VP_REST


class LowSupply(Supply):
    vdd = 1.71


# OSCILLATOR FITS

def tank(offsets, centre=4.0e9, linear=-2e-29, cubic=5e-30):
    return (1 / centre**2 + linear * offsets + cubic * offsets**3)**-0.5


def test_vi_polynomial_recovers_a_cubic_tank():
    offsets = fits.offsets(Supply)
    poly, residual = fits.vi_polynomial(offsets, tank(offsets), 4.0e9)
    assert poly == pytest.approx([5e-30, 0.0, -2e-29, 0.0], abs=1e-33)
    assert residual < 1.0


def test_vi_polynomial_slope_is_ki():
    # d(1/f^2)/dvi = -2 Ki / f^3, so 200 MHz/V at 4 GHz is -6.25e-21 per volt
    offsets = np.array([-0.3, -0.1, 0.1, 0.3])
    frequencies = 4.0e9 + 200e6 * offsets
    poly, _ = fits.vi_polynomial(offsets, frequencies, 4.0e9)
    assert -0.5 * 4.0e9**3 * poly[-2] == pytest.approx(200e6, rel=1e-3)


def test_vi_polynomial_refuses_too_few_points():
    with pytest.raises(fits.FitError):
        fits.vi_polynomial([0.1, 0.2], [4.0e9, 4.1e9], 4.0e9)
    with pytest.raises(fits.FitError):
        fits.vi_polynomial([0.1, 0.2, 0.3], [4.0e9, np.nan, 4.1e9], 4.0e9)


def test_bank_map_moves_every_code():
    room = 4.0e9 - 50e6 * (np.arange(16) - 7)
    shifted = (1 / room**2 * 1.02 + 1e-21)**-0.5
    codes = [0, 5, 8, 12, 15]
    bank, residual = fits.map_bank(room, codes, shifted[codes])
    assert bank == pytest.approx(shifted, rel=1e-9)
    assert residual < 1.0


def test_bank_map_needs_enough_codes():
    room = 4.0e9 - 50e6 * (np.arange(16) - 7)
    with pytest.raises(fits.FitError):
        fits.map_bank(room, [0, 15, 7], room[[0, 15, 7]])


@pytest.mark.parametrize("order", [1, -1])
def test_vi_codes_bracket_the_targets(order):
    bank = 4.0e9 - 50e6 * (np.arange(16) - 7)
    assert fits.choose_vi_codes(bank) == [4, 10]
    with pytest.raises(fits.FitError):
        fits.choose_vi_codes(np.full(16, 4.0e9 + order * 1e6))


def test_echoed_figure():
    assert fits.echoed("x\nhold_leak_a = -3.5e-12\n", "hold_leak_a") == -3.5e-12
    with pytest.raises(fits.FitError):
        fits.echoed("hold_leak_a = 1\nhold_leak_a = 2\n", "hold_leak_a")
    with pytest.raises(fits.FitError):
        fits.echoed("nothing here\n", "hold_leak_a")
    with pytest.raises(fits.FitError):
        fits.echoed("hold_leak_a = nan\n", "hold_leak_a")


def test_oscillator_points_and_fit_agree():
    codes, rest = [5, 12], Supply.vp_rest
    points = fits.oscillator_points(Supply, 27, codes, rest, [0, 5, 12])
    frequencies = np.array([4.0e9 - 50e6 * (code - 7) + 200e6 * (vi - Supply.vi_centre) + 50e6 * (vp - rest)
                            for code, vi, vp in points])
    results = np.column_stack([frequencies, np.ones_like(frequencies), np.ones_like(frequencies)])
    bank, polys, residual, kp, reference = fits.oscillator_fit(Supply, 27, codes, rest, [0, 5, 12], results)
    assert bank == {0: pytest.approx(4.35e9), 5: pytest.approx(4.1e9), 12: pytest.approx(3.75e9)}
    assert kp == pytest.approx(50e6)
    assert reference == pytest.approx(4.1e9)
    assert len(polys) == 2 and residual < 2e6


def test_bank_transients_solve_with_klu(monkeypatch):
    seen, swept = [], []

    def characterise(setup, points, name, temperature, extra=""):
        seen.append((name, temperature, extra))
        swept.extend(points)
        return np.array([(4.0e9, 1.0, 1.5) for _ in points])

    monkeypatch.setattr(fits.oscillator, "characterise", characterise)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        bank = fits._bank(pool, Supply, Supply.vp_rest)
    assert bank.shape == (16, 3)
    assert seen and all(temperature == 27 and extra == fits.SOLVER for _, temperature, extra in seen)
    assert sorted(swept) == [(code, Supply.vi_centre, Supply.vp_rest) for code in range(16)]


class Stop(Exception):
    pass


@pytest.mark.parametrize("top, step, expected", [(4.15e9, 300e6, [0, 1, 4, 15]),
                                                  (4.35e9, 50e6, [0, 4, 7, 10, 15])],
                         ids=["vi codes at the bank's end", "vi codes inside the bank"])
def test_end_temperatures_read_enough_codes_for_the_bank_map(monkeypatch, top, step, expected):
    room = np.column_stack([top - step * np.arange(16), np.ones(16), np.ones(16)])
    swept = {}

    def characterise(setup, points, name, temperature, extra=""):
        swept[temperature] = points
        raise Stop

    monkeypatch.setattr(fits, "_first", lambda setup, temperature: ({"v_rest_v": Supply.vp_rest}, {}, {}))
    monkeypatch.setattr(fits, "_bank", lambda pool, setup, rest: room)
    monkeypatch.setattr(fits.dividers, "chain", lambda setup, frequency: {"delay": 0.0})
    monkeypatch.setattr(fits.oscillator, "characterise", characterise)
    with pytest.raises(Stop):
        fits.characterise(Supply, "fill")
    vi_codes = fits.choose_vi_codes(room[:, 0])
    assert len(expected) >= fits.MAP_ORDER + 2
    for temperature in (-40, 125):
        assert swept[temperature] == fits.oscillator_points(Supply, temperature, vi_codes, Supply.vp_rest, expected)
    assert swept[27] == fits.oscillator_points(Supply, 27, vi_codes, Supply.vp_rest, [])


# MONITOR

def ramp(trip_high=1.3, release_high=1.286, trip_low=0.5, release_low=0.514):
    time = np.linspace(0, 40e-6, 8001)
    vi = np.interp(time, [0, 20e-6, 40e-6], [0.3, 1.5, 0.3])
    rising = np.arange(time.size) < time.size // 2
    high = np.where(rising, vi >= trip_high, vi >= release_high) * 1.8
    low = np.where(rising, vi <= release_low, vi <= trip_low) * 1.8
    return time, vi, high, low


def test_monitor_trips_known_answer():
    levels = monitor.trips(*ramp(), 1.8)
    assert levels["trip_high_v"] == pytest.approx(1.3, abs=2e-3)
    assert levels["release_high_v"] == pytest.approx(1.286, abs=2e-3)
    assert levels["trip_low_v"] == pytest.approx(0.5, abs=2e-3)
    assert levels["release_low_v"] == pytest.approx(0.514, abs=2e-3)


def test_monitor_with_swapped_flags_fails():
    time, vi, high, low = ramp()
    with pytest.raises(monitor.MonitorError):
        monitor.trips(time, vi, low, high, 1.8)


def test_monitor_flag_that_never_toggles_fails():
    time, vi, high, low = ramp()
    with pytest.raises(monitor.MonitorError):
        monitor.trips(time, vi, np.zeros_like(high), low, 1.8)


def test_monitor_garbled_ramp_fails():
    time, vi, high, low = ramp()
    vi[10] = np.nan
    with pytest.raises(MeasureError):
        monitor.trips(time, vi, high, low, 1.8)


def test_monitor_taps_inside_the_rails_pass():
    time = np.linspace(0, 40e-6, 101)
    monitor.inside_rails(time, {"xmon.tap_high": np.full_like(time, 1.3), "xmon.tap_low": np.full_like(time, -0.3)}, 1.8)


def test_monitor_tap_on_a_false_root_fails_by_name():
    # tap_high at -607 V, as on the kit's poly model's false root at tt, 1.71 V, 125 C
    time = np.linspace(0, 40e-6, 101)
    tap = np.full_like(time, 1.23)
    tap[40] = -607.0
    with pytest.raises(monitor.MonitorError, match=r"xmon.tap_high at -607 V at 16.0000 us"):
        monitor.inside_rails(time, {"xmon.tap_low": np.full_like(time, 0.48), "xmon.tap_high": tap}, 1.71)


def test_fits_cover_the_model_temperatures():
    assert fits.TEMPERATURES == model.TEMPERATURES
    offsets = fits.offsets(Supply)
    table = model.first_cut_parameters()["27"]
    assert offsets[0] < table["trip_low_v"] - levels.VI_CENTRE
    assert offsets[-1] > table["trip_high_v"] - levels.VI_CENTRE


def test_vi_offsets_do_not_follow_the_supply():
    # the window is on vosc
    assert fits.offsets(LowSupply) == pytest.approx(fits.offsets(Supply), abs=0)
    assert fits.offsets(Supply) == pytest.approx(fits.VI_OFFSETS, abs=0)


def test_oscillator_fit_takes_known_centres():
    codes, rest = [5, 12], Supply.vp_rest
    points = fits.oscillator_points(Supply, 27, codes, rest, [])
    frequencies = np.array([4.0e9 - 50e6 * (code - 7) + 200e6 * (vi - Supply.vi_centre) + 50e6 * (vp - rest)
                            for code, vi, vp in points])
    results = np.column_stack([frequencies, np.ones_like(frequencies), np.ones_like(frequencies)])
    known = {5: 4.1e9, 12: 3.75e9}
    bank, polys, _, kp, reference = fits.oscillator_fit(Supply, 27, codes, rest, [], results, known)
    assert bank == known and reference == 4.1e9 and kp == pytest.approx(50e6)
    assert -0.5 * 3.75e9**3 * polys[1][-2] == pytest.approx(200e6, rel=0.02)
