import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import ramp_study  # noqa: E402
from tomvara import levels, linear, model  # noqa: E402

FAST_RATE = 100e3               # C/s, ten times the study's rate to keep the runs short
TRIP = levels.VI_CENTRE - model.first_cut_parameters()["27"]["trip_low_v"]   # the first cut's 0.35 V


@pytest.fixture(scope="module")
def bench():
    return ramp_study.spice.bench_module("model")


def drifting(shift_hz):
    """First-cut parameters with every code SHIFT_HZ higher at 125 C alone."""
    parameters = model.first_cut_parameters()
    parameters["125"]["bank_hz"] = [f + shift_hz for f in parameters["125"]["bank_hz"]]
    return parameters


# LEVELS AND MARGINS

def test_levels_follow_the_quadratic_through_the_three_temperatures():
    parameters = model.first_cut_parameters()
    for temperature, level in zip(model.TEMPERATURES, (1.20, 1.30, 1.25)):
        parameters[f"{temperature}"]["trip_high_v"] = level
    tables = model.Tables(parameters)
    temperatures = np.array([-60.0, -40.0, 0.0, 27.0, 80.0, 125.0, 150.0])
    expected = [tables.at(t)["trip_high_v"] for t in temperatures]
    assert ramp_study.levels(tables, temperatures, "trip_high_v") == pytest.approx(expected, abs=1e-12)
    assert ramp_study.levels(tables, [-60.0, 150.0], "trip_high_v") == pytest.approx([1.20, 1.25])


@pytest.mark.parametrize("vi, expected", [(0.95, 0.35), (0.80, 0.30), (1.35, -0.05), (0.45, -0.05)],
                         ids=["near high", "near low", "past high", "past low"])
def test_trip_margin_is_the_nearer_side(vi, expected):
    assert ramp_study.trip_margin([0.9, vi], 1.3, 0.5) == pytest.approx(expected)


def test_trip_margin_follows_moving_trips():
    vi = np.array([0.9, 0.9, 0.9])
    high = np.array([1.3, 1.1, 1.3])
    low = np.array([0.5, 0.5, 0.75])
    assert ramp_study.trip_margin(vi, high, low) == pytest.approx(0.15)


@pytest.mark.parametrize("vi", [[], [0.9, np.nan]], ids=["empty", "not a number"])
def test_a_bad_vi_trace_fails(vi):
    with pytest.raises(ramp_study.RampError):
        ramp_study.trip_margin(vi, 1.3, 0.5)


def test_envelope_keeps_each_stretch_extremes():
    values = np.array([0.0, 3.0, -1.0, 2.0, 5.0, 4.0, -2.0, 1.0])
    index, low, high = ramp_study.envelope(values, bins=4)
    assert list(index) == [0, 2, 4, 6]
    assert list(low) == [0.0, -1.0, 4.0, -2.0]
    assert list(high) == [3.0, 2.0, 5.0, 1.0]


def test_envelope_of_nothing_fails():
    with pytest.raises(ramp_study.RampError):
        ramp_study.envelope([])


# WORST

@pytest.mark.parametrize("order", [1, -1], ids=["first worst", "last worst"])
def test_worst_ranks_unlocks_then_slips_then_margin(order):
    results = [{"name": "more unlocks", "unlocks": 3, "slips": 0, "trip_margin_v": 0.2},
               {"name": "fewer", "unlocks": 1, "slips": 5, "trip_margin_v": -0.3}]
    assert ramp_study.worst(results[::order])["name"] == "more unlocks"
    tied = [{"name": "near", "unlocks": 2, "slips": 0, "trip_margin_v": -0.10},
            {"name": "far", "unlocks": 2, "slips": 0, "trip_margin_v": 0.05}]
    assert ramp_study.worst(tied[::order])["name"] == "near"


def test_worst_of_nothing_fails():
    with pytest.raises(ramp_study.RampError):
        ramp_study.worst([])


# RAMPS ON KNOWN PARAMETERS

def test_a_drift_inside_the_range_moves_vi_by_drift_over_ki(bench):
    shift = 5e6
    ramp = ramp_study.full_ramp(bench, drifting(shift), 125e6, -40, 125, rate=FAST_RATE)
    assert ramp["code"] == 7
    assert (ramp["unlocks"], ramp["slips"], ramp["first_unlock_c"]) == (0, 0, None)
    assert ramp["vi_end"] - ramp["vi_start"] == pytest.approx(-shift / linear.FIRST_CUT.ki, rel=0.05)
    assert ramp["trip_margin_v"] == pytest.approx(TRIP - shift / linear.FIRST_CUT.ki, abs=0.005)
    assert ramp["locked"].all()


def test_a_drift_past_the_low_trip_loses_lock_where_it_reaches_it(bench):
    # 100 MHz at 125 C on the quadratic reaches 72 MHz, 0.35 V of vi, at 107 C
    ramp = ramp_study.full_ramp(bench, drifting(100e6), 125e6, -40, 125, rate=FAST_RATE)
    assert ramp["unlocks"] >= 1
    assert 101 < ramp["first_unlock_c"] < 113
    assert ramp["vi_end"] < levels.VI_CENTRE - TRIP
    assert ramp["trip_margin_v"] < 0
    assert not ramp["locked"][-1]


def test_the_reverse_ramp_starts_from_the_hot_search(bench):
    shift = 5e6
    ramp = ramp_study.full_ramp(bench, drifting(shift), 125e6, 125, -40, rate=FAST_RATE)
    assert ramp["trace"].temperature[0] == pytest.approx(125)
    assert ramp["trace"].temperature[-1] == pytest.approx(-40, abs=0.01)
    assert ramp["vi_end"] - ramp["vi_start"] == pytest.approx(shift / linear.FIRST_CUT.ki, rel=0.05)


def test_the_counted_ramp_agrees_with_every_cycle(bench):
    parameters = drifting(100e6)
    counted = ramp_study.counted_ramp(bench, parameters, 125e6, -40, 125)
    full = ramp_study.full_ramp(bench, parameters, 125e6, -40, 125)
    assert (counted["unlocks"], counted["slips"]) == (full["unlocks"], full["slips"])
    assert counted["trip_margin_v"] == pytest.approx(full["trip_margin_v"], abs=0.01)


def test_a_reference_out_of_range_gives_no_ramp(bench):
    assert ramp_study.full_ramp(bench, model.first_cut_parameters(), 100e6, -40, 125) is None


# INPUT

def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ramp_study.RampError, match="no parameter file"):
        ramp_study.main([str(tmp_path / "model_parameters.json"), "--output", str(tmp_path / "ramp.png")])


@pytest.mark.parametrize("text", ["{not json", json.dumps({"run": "x"})], ids=["garbled", "keys missing"])
def test_a_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model_parameters.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError):
        ramp_study.main([str(path), "--output", str(tmp_path / "ramp.png")])


def test_the_plot_is_written(tmp_path):
    parameters = tmp_path / "model_parameters.json"
    model.save_parameters(drifting(5e6), parameters)
    output = tmp_path / "ramp.png"
    ramps = ramp_study.main([str(parameters), "--reference", "125", "--output", str(output)])
    assert output.stat().st_size > 10000
    assert [(r["start"], r["end"]) for r in ramps] == [(-40, 125), (125, -40)]
