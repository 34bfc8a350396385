import dataclasses
import json

import numpy as np
import pytest

from tomvara import levels, linear, model
from tomvara.linear import FIRST_CUT

REFERENCE = 125e6
CENTRE, REST = levels.VI_CENTRE, levels.VP_REST


def locked(loop=FIRST_CUT, **changes):
    parameters = model.first_cut_parameters(loop)
    for temperature in model.TEMPERATURES:
        parameters[f"{temperature}"].update(changes)
    return model.Loop(parameters, REFERENCE, 27, 7)


# EQUATIONS

def test_locked_frequency_is_the_target():
    assert locked().frequency() == pytest.approx(32 * REFERENCE, rel=1e-12)


def test_phase_step_follows_the_linear_loop():
    loop = locked()
    loop.state[model.E] = 20e-12
    trace = loop.run(600)
    _, expected = linear.step_response(dataclasses.replace(FIRST_CUT, delay=0.0), 20e-12, 0.0, 600)
    assert trace.error == pytest.approx(expected, abs=2e-3 * 20e-12)


@pytest.mark.parametrize("offset", [-3e6, 5e6])
def test_frequency_step_sign(offset):
    # A fast oscillator makes fb lead, so e goes negative first.
    loop = locked()
    loop.state[model.VI] += offset / FIRST_CUT.ki
    trace = loop.run(2)
    assert np.sign(trace.error[1]) == -np.sign(offset)
    assert abs(trace.error[1]) == pytest.approx(abs(offset) * 8e-9 / 4e9, rel=0.01)


def test_transfer_matches_the_sampled_linear_loop():
    response = model.StepResponse(locked())
    frequencies = np.logspace(5, 7.5, 12)
    gain = linear.discrete_open_loop(np.exp(2j * np.pi * frequencies / REFERENCE),
                                     dataclasses.replace(FIRST_CUT, delay=0.0))
    assert response.transfer(frequencies) == pytest.approx(gain / (1 + gain), rel=1e-3)


def test_doubled_pump_current_shows_in_the_bandwidth():
    single = model.StepResponse(locked()).bandwidth()
    double = model.StepResponse(locked(ip_up_a=2 * FIRST_CUT.ip, ip_dn_a=2 * FIRST_CUT.ip)).bandwidth()
    expected = linear.bandwidth(dataclasses.replace(FIRST_CUT, ip=2 * FIRST_CUT.ip, delay=0.0), True)
    assert single == pytest.approx(linear.bandwidth(dataclasses.replace(FIRST_CUT, delay=0.0), True), rel=0.01)
    assert double == pytest.approx(expected, rel=0.01)
    assert double > 1.6 * single


def test_proportional_ripple_in_one_cycle():
    # One pulse of width w into R parallel Cp, then decay over the rest of the cycle
    loop = locked(ii_up_a=1e-15, ii_dn_a=1e-15)
    width = 100e-12
    loop.state[model.E] = width
    loop.run(1)
    tau = FIRST_CUT.r * FIRST_CUT.cp
    reset = 1e-12
    peak = FIRST_CUT.ip * FIRST_CUT.r * (1 - np.exp(-width / tau)) * np.exp(-reset / tau)
    expected = REST + peak * np.exp(-(8e-9 - width - reset) / tau)
    assert loop.state[model.VP] == pytest.approx(expected, rel=1e-9)


def test_integral_charge_and_leakage():
    loop = locked(leak_a=1e-9)
    loop.state[model.E] = 50e-12
    loop.run(1)
    expected = CENTRE + (FIRST_CUT.ii * 50e-12 - 1e-9 * 8e-9) / FIRST_CUT.cint
    assert loop.state[model.VI] == pytest.approx(expected, rel=1e-9)


def test_pump_mismatch_and_offset_charge_reach_the_filter():
    loop = locked(ii_up_a=26e-6, q_i_offset_c=2e-15)
    loop.run(1)
    expected = CENTRE + (2e-6 * 1e-12 + 2e-15) / FIRST_CUT.cint
    assert loop.state[model.VI] == pytest.approx(expected, rel=1e-9)


def test_preset_holds_vi_and_disable_stops_the_pumps():
    loop = locked(vi_preset_v=0.95)
    loop.state[model.E] = 1e-9
    loop.run(10, preset=True, enable=False)
    assert loop.state[model.VI] == 0.95
    assert loop.state[model.VP] == REST


def test_vi_is_clamped_to_the_rails():
    loop = locked(leak_a=1e-3)
    loop.run(3)
    assert loop.state[model.VI] == 0.0


# SLIPS

@pytest.mark.parametrize("offset, kind, direction", [(20e6, model.EXTRA_EDGE, 1),
                                                     (-20e6, model.LOST_EDGE, -1)])
def test_slip_is_counted_once_in_its_direction(offset, kind, direction):
    # 20 MHz at 4 GHz moves fb by 40 ps a cycle, so one period takes 200 cycles
    loop = locked()
    loop.state[model.VI] += offset / FIRST_CUT.ki
    trace = loop.run(300, enable=False)
    assert trace.events[:, 1].tolist() == [kind]
    assert 190 < trace.events[0, 0] < 210
    assert trace.slips() == direction
    assert loop.state[model.SLIPS] == direction
    assert np.all(np.abs(trace.error) < 8e-9)


def test_every_slip_of_a_long_free_run_is_kept():
    # Seven codes off the lock, the open loop slips every few cycles, far more
    # often than a locked ramp ever does.
    loop = locked()
    loop.code = 0
    trace = loop.run(4_000_000, enable=False, stride=1000)
    assert trace.slip_count() > 1 << 18
    assert trace.slip_count() == abs(loop.state[model.SLIPS])


def test_monitor_flag_sets_and_clears_with_hysteresis():
    # 2 uA into 20 pF raises vi 0.8 mV a cycle, so it reaches the trip 0.35 V
    # above the centre after 437.5 cycles
    rising = locked(leak_a=-2e-6)
    trace = rising.run(600, enable=False)
    flags = trace.events[trace.events[:, 1] >= model.HIGH_SET]
    assert flags[:, 1].tolist() == [model.HIGH_SET]
    assert flags[0, 0] == pytest.approx(437.5, abs=1)

    # Back down at the same rate it clears 14 mV lower, 17.5 cycles below the trip
    falling = locked(leak_a=2e-6)
    falling.state[:] = rising.state
    trace = falling.run(200, enable=False)
    flags = trace.events[trace.events[:, 1] >= model.HIGH_SET]
    assert flags[:, 1].tolist() == [model.HIGH_CLEAR]
    assert flags[0, 0] == pytest.approx(600 + (600 - 437.5) + 17.5, abs=1)
    assert falling.state[model.HIGH] == 0.0


def test_half_counts_of_a_steady_and_a_slipping_train():
    loop = locked()
    trace = loop.run(64, enable=False)
    assert model.half_counts(trace, 8e-9).tolist() == [1] * 32
    loop = locked()
    loop.state[model.VI] += 20e6 / FIRST_CUT.ki
    trace = loop.run(1000, enable=False)
    counts = model.half_counts(trace, 8e-9)
    assert counts.sum() - counts.size == pytest.approx(trace.slip_count() / 2, abs=1)
    assert counts.max() == 2


def test_half_counts_with_fb_on_the_reference_edges():
    # fb_half rises half a ref_half cycle from the window edges, so a phase
    # error dithering about zero still gives one edge a window.
    loop = locked()
    trace = loop.run(64, enable=False)
    trace.error[:] = 1e-12 * (-1.0)**(np.arange(64) // 2)
    assert model.half_counts(trace, 8e-9).tolist() == [1] * 32
    assert model.half_counts(trace, 8e-9, phase=0.0).tolist() != [1] * 32


# TEMPERATURE

def test_quadratic_through_three_temperatures():
    temperatures = np.array(model.TEMPERATURES, dtype=float)
    values = np.array([3.0, -1.0, 7.0])
    coefficients = np.polyfit(temperatures, values, 2)
    for t in (-40.0, 0.0, 60.0, 125.0):
        assert model.weights(t, temperatures) @ values == pytest.approx(np.polyval(coefficients, t))
    assert model.weights(200.0, temperatures) @ values == pytest.approx(7.0)
    assert model.weights(-90.0, temperatures) @ values == pytest.approx(3.0)


def test_ramp_moves_the_temperature_and_the_tank():
    parameters = model.first_cut_parameters()
    parameters["125"]["bank_hz"] = [f - 100e6 for f in parameters["125"]["bank_hz"]]
    loop = model.Loop(parameters, REFERENCE, -40, 7)
    loop.run(1000, rate=10e3 * 1000, stride=100)
    assert loop.state[model.TEMPERATURE] == pytest.approx(-40 + 10e6 * 8e-6)
    tables = model.Tables(parameters)
    assert tables.frequency(7, CENTRE, REST, 125) == pytest.approx(3.9e9)
    assert tables.frequency(7, CENTRE, REST, 27) == pytest.approx(4.0e9)


def test_gains_follow_the_fit():
    tables = model.Tables(model.first_cut_parameters())
    ki, kp, rest = tables.gains(7, CENTRE, 27)
    assert ki == pytest.approx(FIRST_CUT.ki, rel=1e-9)
    assert kp == pytest.approx(FIRST_CUT.kp, rel=1e-9)
    assert rest == REST


def test_frequency_is_flat_outside_the_fitted_span():
    tables = model.Tables(model.first_cut_parameters())
    edge = tables.frequency(7, CENTRE + 0.6, REST, 27)
    assert tables.frequency(7, CENTRE + 0.8, REST, 27) == edge
    assert tables.gains(7, CENTRE + 0.8, 27)[0] == 0.0


def test_vi_polynomial_is_interpolated_between_codes():
    parameters = model.first_cut_parameters()
    parameters["vi_codes"] = [4, 8]
    for temperature in model.TEMPERATURES:
        slope = parameters[f"{temperature}"]["vi_poly"][0][0]
        parameters[f"{temperature}"]["vi_poly"] = [[slope, 0.0], [2 * slope, 0.0]]
    tables = model.Tables(parameters)
    u = [tables.frequency(code, 1.0, 0.9, 27)**-2 - tables.frequency(code, 0.9, 0.9, 27)**-2
         for code in (2, 4, 6, 8, 12)]
    base = parameters["27"]["vi_poly"][0][0] * 0.1
    assert u == pytest.approx([base, base, 1.5 * base, 2 * base, 2 * base], rel=1e-6)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.json"
    model.save_parameters(model.first_cut_parameters(), path)
    assert model.load_parameters(path)["27"]["r_ohm"] == FIRST_CUT.r


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"run": "x"}'])
def test_garbled_parameter_file(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


@pytest.mark.parametrize("where, key, value", [
    ("27", "cint_f", None), ("125", "r_ohm", float("nan")), ("-40", "leak_a", "x"),
    ("27", "bank_hz", [4e9] * 15), ("27", "vi_poly", [[1e-30, 1e-20]]), ("27", "reset_s", 0.0),
    ("27", "trip_high_v", 0.5), (None, "ratio", 16), (None, "temperatures_c", [-40, 25, 125]),
    (None, "vi_span_v", [1.0, 1.5]), (None, "run", ""),
])
def test_bad_parameter(tmp_path, where, key, value):
    parameters = model.first_cut_parameters()
    table = parameters if where is None else parameters[where]
    if value is None:
        del table[key]
    else:
        table[key] = value
    path = tmp_path / "model.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


def test_systemverilog_include(tmp_path):
    path = tmp_path / "model_27.svh"
    model.write_include(model.first_cut_parameters(), 27, path)
    text = path.read_text()
    assert "localparam real R_OHM = 2.000000000e+04;" in text
    assert text.count("localparam real") == len(model.SCALARS) + 7
    with pytest.raises(model.ParameterError):
        model.write_include(model.first_cut_parameters(), 85, path)


def test_flag_series_from_events_in_the_same_cycle():
    events = np.array([[3, model.HIGH_SET], [3, model.LOST_EDGE], [6, model.HIGH_CLEAR],
                       [6, model.LOW_SET]], dtype=np.int64)
    trace = model.Trace(0, 1, np.zeros((8, 4)), events)
    high, low = model.flag_series(trace)
    assert high.tolist() == [False] * 3 + [True] * 3 + [False] * 2
    assert low.tolist() == [False] * 6 + [True] * 2
    assert model.half_counts(trace, 8e-9).tolist() == [1, 0, 1, 1]
