import copy
import importlib.util
import pathlib

import numpy as np
import pytest

from tomvara import control, levels, model

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py"
CENTRE, REST = levels.VI_CENTRE, levels.VP_REST
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def drifting(drift_hz=-100e6):
    """First-cut parameters whose tank falls by DRIFT_HZ from -40 to 125 C."""
    parameters = model.first_cut_parameters()
    for temperature, share in ((-40, 0.0), (27, 0.5), (125, 1.0)):
        table = parameters[f"{temperature}"]
        table["bank_hz"] = [f + share * drift_hz for f in table["bank_hz"]]
    return parameters


# INTEGRAL COVER

def test_cover_ratio_known_answer():
    # 1/f^2 falls by 2 Ki / (4 GHz)^3 a volt from 3.9 GHz at 125 C, step 50 MHz, drift 100 MHz
    tables = model.Tables(drifting())
    reach = tables.frequency(7, CENTRE + 0.35, REST, 125) - tables.frequency(7, CENTRE, REST, 125)
    assert reach == pytest.approx((3.9e9**-2 - 2 * 200e6 / 4e9**3 * 0.35)**-0.5 - 3.9e9, rel=1e-9)
    assert bench.cover_ratio(tables, 7, -40, 125) == pytest.approx(reach / (25e6 + 100e6), rel=1e-6)


def test_cover_ratio_uses_the_trip_in_the_drift_direction():
    parameters = drifting(+100e6)
    parameters["125"]["trip_low_v"] = CENTRE - 0.2
    tables = model.Tables(parameters)
    reach = tables.frequency(7, CENTRE, REST, 125) - tables.frequency(7, CENTRE - 0.2, REST, 125)
    assert bench.cover_ratio(tables, 7, -40, 125) == pytest.approx(reach / 125e6, rel=1e-6)


# WORST RAMP

@pytest.mark.parametrize("order", [1, -1])
def test_worst_ramp_in_either_order(order):
    ramps = [{"unlocks": 0, "slips": 3, "headroom": 0.1}, {"unlocks": 1, "slips": 0, "headroom": 0.2},
             {"unlocks": 1, "slips": 0, "headroom": -0.1}][::order]
    assert bench.worst_ramp(ramps)["headroom"] == -0.1
    with pytest.raises(bench.StudyError):
        bench.worst_ramp([])


# LOGIC ON THE MODEL

def test_search_finds_the_code_and_fails_out_of_range():
    tables = model.Tables(model.first_cut_parameters())
    assert bench.search(tables, 125e6, 27).code == 7
    assert not bench.search(tables, 125e6, 27).cal_fail
    for reference in bench.OUT_OF_RANGE:
        assert bench.search(tables, reference, 27).cal_fail


def test_acquire_locks_near_the_centre():
    parameters = model.first_cut_parameters()
    tables = model.Tables(parameters)
    point = bench.acquire(parameters, tables, (4.0e9 + 10e6) / 32, 27)
    assert point["code"] == 7 and point["locked"]
    assert point["vi"] - CENTRE == pytest.approx(10e6 / 200e6, rel=0.02)
    bandwidth, peaking = bench.loop_figures(tables, point, 27)
    assert bandwidth == pytest.approx(1.9e6, rel=0.1)
    assert 0 < peaking < 1.0


def test_detector_skip_changes_nothing():
    rng = np.random.default_rng(3)
    counts = np.ones(6000, dtype=np.int64)
    high = np.zeros(6000, dtype=bool)
    low = np.zeros(6000, dtype=bool)
    counts[rng.integers(2000, 6000, 6)] = 2
    counts[4500] = 0
    high[5000:5100] = True
    plain = control.LockDetector()
    expected = np.array([plain.step(int(c), bool(h), bool(lo)) for c, h, lo in zip(counts, high, low)])
    assert np.array_equal(bench.step_detector(control.LockDetector(), counts, high, low), expected)
    assert expected[1500] and not expected[5050]


def test_detector_stops_under_a_flag_held_to_the_end():
    counts = np.ones(3000, dtype=np.int64)
    high = np.zeros(3000, dtype=bool)
    high[2500:] = True
    locked = bench.step_detector(control.LockDetector(), counts, high, np.zeros(3000, dtype=bool))
    assert locked[2400] and not locked[2600:].any()


def test_ramp_with_no_room_unlocks_and_one_with_room_holds():
    for drift, unlocks in ((-300e6, 1), (-20e6, 0)):
        parameters = drifting(drift)
        tables = model.Tables(parameters)
        point = bench.acquire(parameters, tables, 4.0e9 / 32, -40)
        result = bench.ramp(point, -40, 125)
        assert result["unlocks"] == unlocks
        assert result["slips"] == 0


def test_start_phase_is_inside_half_a_period():
    parameters = model.first_cut_parameters()
    for delay, expected in ((585e-12, 585e-12), (6e-9, -2e-9)):
        for temperature in model.TEMPERATURES:
            parameters[f"{temperature}"]["divider_delay_s"] = delay
        assert bench.start_phase(model.Tables(parameters), 125e6) == pytest.approx(expected)


def test_trajectory_file(tmp_path):
    parameters = model.first_cut_parameters()
    loop = model.Loop(parameters, 125e6, 27, 7)
    result = {"trace": loop.run(1024, rate=1e4, stride=256), "period": 8e-9}
    bench.save_trajectory(tmp_path / "ramp.csv", copy.deepcopy(result))
    rows = (tmp_path / "ramp.csv").read_text().splitlines()
    assert rows[0] == "time_s,temperature_c,vi_v,vp_v,phase_error_s"
    assert len(rows) == 5
    assert float(rows[2].split(",")[0]) == pytest.approx(256 * 8e-9)


def test_study_marks_a_reference_the_bank_cannot_reach(monkeypatch, tmp_path):
    # Code 0 sits at 4.35 GHz, so 4.45 GHz fails its search at every temperature
    monkeypatch.setattr(bench, "REFERENCES", np.array([4.0e9, 4.45e9]) / 32)
    figures = bench.study(model.first_cut_parameters(), tmp_path)
    assert figures["search_failures"] == 3
    # the centre's larger distance to a rail, on the first cut's 1.8 V
    assert figures["search_vint_offset_v"] == max(CENTRE, 1.8 - CENTRE)
    assert figures["ramp_unlocks"] == 2
    assert figures["ramp_slips"] == 0 and figures["out_of_range_misses"] == 0
    assert figures["bw_low_mhz"] == pytest.approx(1.9, rel=0.1)
    assert (tmp_path / "ramp_worst.csv").exists()


# CONVERGENCE

def test_change_is_relative_and_refuses_a_missing_number():
    assert bench.change(100.0, 101.5) == pytest.approx(0.015)
    assert bench.change(100.0, 97.0) == pytest.approx(-0.03)
    assert bench.change(0.0, 0.0) == 0.0
    assert bench.change(0.0, 1.0) == np.inf
    with pytest.raises(bench.StudyError):
        bench.change(np.nan, 1.0)


def test_convergence_needs_the_bench_run_first(tmp_path):
    class Folder:
        dir = tmp_path
        corner = "tt"
        temp = 27.0
    with pytest.raises(bench.StudyError):
        bench.convergence(Folder())
