import copy
import importlib.util
import json
import pathlib
import sys

import numpy as np
import pytest

from tomvara import levels, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("hold_bench", ROOT / "benches" / "hold.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
sys.path.insert(0, str(ROOT / "tools"))
import hold as tool  # noqa: E402
from test_model_bench import drifting  # noqa: E402

CENTRE = levels.VI_CENTRE
TRIPS = (CENTRE - 0.35, CENTRE + 0.35)


# THE MODEL'S PICK

@pytest.mark.parametrize("vi, expected", [(CENTRE, True), (TRIPS[1] - 1e-4, True), (TRIPS[1], False),
                                          (TRIPS[0], False), (TRIPS[0] - 0.1, False), (None, False),
                                          (float("nan"), False)],
                         ids=["centre", "just inside", "on the high trip", "on the low trip", "below",
                              "no vi", "not a number"])
def test_window_is_strictly_between_the_trips(vi, expected):
    assert bench.inside(vi, *TRIPS) is expected


def test_a_locked_pick_inside_its_window_has_no_failure():
    point = {"code": 7, "cal_fail": False, "locked": True, "vi": CENTRE + 0.01}
    pick = bench.picked(point, TRIPS, -40)
    assert (pick["code"], pick["vi_v"], pick["failure"]) == (7, CENTRE + 0.01, None)
    assert pick["search_trip_low_v"] == TRIPS[0] and pick["search_trip_high_v"] == TRIPS[1]


def test_cal_fail_is_a_failed_case_with_its_parked_code():
    # acquire returns no loop, lock or vi after cal_fail
    pick = bench.picked({"code": 8, "cal_fail": True}, TRIPS, 125)
    assert pick["cal_fail"] and pick["code"] == 8 and pick["vi_v"] is None
    assert "cal_fail" in pick["failure"] and "125 C" in pick["failure"]


def test_a_settled_vi_outside_the_window_is_a_failed_case():
    pick = bench.picked({"code": 3, "cal_fail": False, "locked": True, "vi": TRIPS[1] + 0.01}, TRIPS, -40)
    assert pick["vi_v"] == TRIPS[1] + 0.01
    assert "outside its window" in pick["failure"]


def test_no_lock_is_a_failed_case():
    pick = bench.picked({"code": 3, "cal_fail": False, "locked": False, "vi": CENTRE}, TRIPS, 27)
    assert "does not lock" in pick["failure"]


def test_pick_takes_the_search_temperatures_code_and_settled_vi():
    parameters = drifting()
    tables = model.Tables(parameters)
    for temperature in (-40, 125):
        point = bench.model_bench.acquire(parameters, tables, bench.REFERENCE, temperature)
        pick = bench.pick(parameters, tables, temperature)
        assert pick["code"] == point["code"] == bench.model_bench.search(tables, bench.REFERENCE, temperature).code
        assert pick["vi_v"] == pytest.approx(point["vi"], abs=1e-12)
        assert pick["search_trip_high_v"] == parameters[f"{temperature}"]["trip_high_v"]
    # the tank falls 100 MHz when heated, so the hot search takes a lower code
    assert bench.pick(parameters, tables, 125)["code"] < bench.pick(parameters, tables, -40)["code"]


def test_pick_records_cal_fail_out_of_the_bank():
    parameters = drifting(-1e9)
    tables = model.Tables(parameters)
    pick = bench.pick(parameters, tables, 125)
    assert pick["cal_fail"] and pick["failure"]


# CORRECTION GAIN

FIT = {"code": 7, "target_hz": 4.0e9, "vi_span_v": 0.4, "ki_hz_per_v": 200e6,
       "vi_poly": [0.0, 0.0, 200e6, 4.0e9]}


def test_correction_gain_is_the_secant_to_the_target():
    fit = dict(FIT, vi_poly=[100e6, 200e6, 4.0e9 - 10e6])      # 4 GHz at +0.0486 V
    gain, end, reached = bench.correction_gain(fit, -0.2)
    assert reached
    assert np.polyval(fit["vi_poly"], end) == pytest.approx(4.0e9, abs=1.0)
    assert gain == pytest.approx((np.polyval(fit["vi_poly"], -0.2) - 4.0e9) / (-0.2 - end), rel=1e-6)
    # the deck's step -error / gain lands on the target
    assert -(np.polyval(fit["vi_poly"], -0.2) - 4.0e9) / gain == pytest.approx(end + 0.2, abs=1e-6)


@pytest.mark.parametrize("offset, edge", [(-150e6, 0.4), (150e6, -0.4)])
def test_correction_gain_past_the_span_runs_to_its_end(offset, edge):
    fit = dict(FIT, vi_poly=[0.0, 0.0, 200e6, 4.0e9 + offset])
    gain, end, reached = bench.correction_gain(fit, 0.1)
    assert not reached and end == pytest.approx(edge)
    assert gain == pytest.approx(200e6, rel=1e-9)


def test_correction_gain_at_the_target_is_the_local_slope():
    gain, end, reached = bench.correction_gain(FIT, 0.0)
    assert reached and end == pytest.approx(0.0, abs=1e-6) and gain == pytest.approx(200e6, rel=1e-6)


def test_correction_gain_refuses_a_flat_fit():
    with pytest.raises(bench.HoldError):
        bench.correction_gain(dict(FIT, vi_poly=[0.0, 4.1e9]), 0.0)


# JUDGEMENT

@pytest.mark.parametrize("offset", [-3e6, 8e6])
def test_end_error_from_the_phase_errors_slope(offset):
    # fb's period is RATIO / f, so the phase error gains RATIO / f - T a cycle
    frequency = bench.TARGET + offset
    errors = 1e-10 + np.arange(10) * (bench.operating.RATIO / frequency - bench.cycles.PERIOD)
    assert bench.end_error(errors) == pytest.approx(offset, abs=1.0)
    with pytest.raises(bench.MeasureError):
        bench.end_error([1e-10])


def case(**changes):
    base = {"case": "heated", "searched_c": -40, "run_c": 125, "code": 9, "cal_fail": False, "locked": True,
            "vi_start_v": CENTRE, "trip_low_v": TRIPS[0], "trip_high_v": TRIPS[1], "failure": None,
            "count_error": 0, "sign_errors": 0, "vi_settled_v": CENTRE + 0.2, "vi_hi_raised": False,
            "vi_lo_raised": False, "model_cpu_s": 1.0, "fit_cpu_s": 0.0, "deck_cpu_s": 400.0,
            "warm_error_hz": -30e6}
    base.update(changes)
    return base


def test_a_case_inside_the_window_with_zero_rows_holds():
    judged = bench.judged(case())
    assert judged["inside_window"] and judged["held"] and judged["failure"] is None


@pytest.mark.parametrize("changes, reason", [({"count_error": 3}, "count_error 3 of 10 cycles"),
                                             ({"sign_errors": 1}, "sign_errors 1 of 10 cycles"),
                                             ({"vi_hi_raised": True}, "the deck's monitor raises vi_hi")],
                         ids=["count", "sign", "flag"])
def test_a_row_or_a_flag_fails_the_hold(changes, reason):
    judged = bench.judged(case(**changes))
    assert judged["inside_window"] and not judged["held"] and judged["failure"] == reason


def test_a_settled_vi_past_the_trip_fails_and_says_so():
    judged = bench.judged(case(vi_settled_v=TRIPS[1] + 0.2, vi_hi_raised=True, sign_errors=10))
    assert not judged["inside_window"] and not judged["held"]
    assert judged["failure"].startswith("vi settles at")
    assert judged["failure"].endswith("; the deck's monitor raises vi_hi; sign_errors 10 of 10 cycles")


def test_a_case_without_a_deck_run_fails():
    judged = bench.judged(case(failure="the model's search at -40 C ends in cal_fail (parked on code 8)",
                               count_error=None, sign_errors=None, vi_settled_v=None, vi_start_v=None))
    assert not judged["inside_window"] and not judged["held"]
    assert judged["failure"].startswith("the model's search")


# TABLE

def record(corner="tt", cases=None):
    return {"bench": "hold", "corner": corner, "commit": "abc1234", "parameters": f"build/run/model/{corner}/"
            "model_parameters.json", "parameters_run": f"model bench at {corner}", "cpu_s": 812.0,
            "cases": cases if cases is not None else [
                bench.judged(case()),
                bench.judged(case(case="cooled", searched_c=125, run_c=-40, code=8, cal_fail=True, vi_start_v=None,
                                  failure="the model's search at 125 C ends in cal_fail (parked on code 8)",
                                  count_error=None, sign_errors=None, vi_settled_v=None, deck_cpu_s=0.0,
                                  warm_error_hz=None))]}


def test_the_table_holds_every_case_and_marks_a_failure():
    lines = tool.corner_table("tt", record())
    rows = [line for line in lines if line.startswith("| heated (") or line.startswith("| cooled (")]
    assert len(rows) == 2
    heated, cooled = (row.split(" | ") for row in rows)
    assert len(heated) == len(cooled) == 12
    assert heated[1] == "9" and heated[4] == f"{CENTRE + 0.2:.4f}" and heated[6:8] == ["0", "0"]
    assert heated[8] == "yes" and heated[9] == "none" and heated[10] == "yes"
    assert cooled[1] == "8 (cal_fail)" and cooled[2] == cooled[3] == cooled[4] == "-"
    assert cooled[8] == cooled[10] == "no" and "cal_fail" in cooled[11]


def test_the_diagnostics_show_what_each_case_holds():
    ran = bench.judged(case(fit_vi_v=CENTRE + 0.4, fit_reaches_target=False, vi_step_v=0.43, end_error_hz=-2.7e6,
                            model_warm_error_hz=-29e6, dummy_lag_first_v=-0.3, dummy_lag_last_v=-0.12,
                            cint_steps_v=[-1.1e-3] + [0.0] * 8 + [-0.5e-3], vosc_settled_v=1.42,
                            vp_settled_v=0.6))
    lines = tool.corner_table("tt", record(cases=[ran, record()["cases"][1]]))
    rows = [line.split(" | ") for line in lines if line.startswith("| heated |") or line.startswith("| cooled |")]
    assert len(rows) == 2 and all(len(row) == 10 for row in rows)
    heated, cooled = rows
    assert heated[1] == "-30.00 / -29.00" and heated[2] == f"beyond {CENTRE + 0.4:.4f}" and heated[3] == "+0.4300"
    assert heated[6] == "-2.70" and heated[7] == "-300.00 / -120.00" and heated[8] == "-1.10 / -0.50"
    assert heated[9] == "1 / 0 / 400 |"
    assert cooled[1] == "- / -" and cooled[2] == "-" and cooled[8] == "- / -" and cooled[9] == "1 / 0 / 0 |"


def test_a_corner_whose_bench_stopped_says_so():
    lines = tool.corner_table("slow", None, "hold: missing simulation output")
    assert "did not complete" in "\n".join(lines) and "hold: missing simulation output" in "\n".join(lines)


def test_the_record_keeps_the_note_around_its_table(tmp_path):
    path = tmp_path / "hold.md"
    path.write_text("# Hold\n\nWhat the runs show.\n")
    tool.write_record(path, tool.results({"tt": record()}, {}))
    first = path.read_text()
    assert first.startswith("# Hold\n\nWhat the runs show.\n\n" + tool.BEGIN)
    assert "generated by tools/hold.py" in first and "`make hold`" in first
    path.write_text(first + "\n## After\n\nMore prose.\n")
    tool.write_record(path, tool.results({"tt": record(), "fast": None}, {"fast": "stopped"}))
    second = path.read_text()
    assert second.count(tool.BEGIN) == 1 and second.count(tool.END) == 1
    assert second.startswith("# Hold\n\nWhat the runs show.\n") and second.endswith("## After\n\nMore prose.\n")
    assert second.index("### tt") < second.index("### fast") and "did not complete: `stopped`" in second


def test_results_in_corner_order():
    text = tool.results({"fast": record("fast"), "tt": record("tt"), "slow": record("slow")}, {})
    assert text.index("### tt") < text.index("### slow") < text.index("### fast")


# STALE PARAMETERS

def test_parameters_fitted_on_other_cells_are_stale(tmp_path, monkeypatch):
    monkeypatch.setattr(tool, "MODEL_RUNS", tmp_path)
    assert tool.stale("tt", "cells") == "no model parameters"
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "model_parameters.json").write_text(json.dumps({}))
    assert tool.stale("tt", "cells") == "model parameters fitted on other cells"
    (folder / "cells.spice").write_text("old cells")
    assert tool.stale("tt", "cells") == "model parameters fitted on other cells"
    (folder / "cells.spice").write_text("cells")
    assert tool.stale("tt", "cells") is None
    assert bench.fitted_on(folder, "cells") and not bench.fitted_on(folder, "new cells")


def test_an_unfinished_record_is_not_loaded(tmp_path, monkeypatch):
    monkeypatch.setattr(tool, "RUNS", tmp_path)
    (tmp_path / "tt").mkdir()
    assert tool.load("tt") is None
    unfinished = copy.deepcopy(record())
    del unfinished["cpu_s"]
    (tmp_path / "tt" / "hold.json").write_text(json.dumps(unfinished))
    assert tool.load("tt") is None
    (tmp_path / "tt" / "hold.json").write_text(json.dumps(record()))
    assert tool.load("tt")["cpu_s"] == 812.0


# ONE CASE WITHOUT NGSPICE

class Setup:
    vdd = 1.8
    vi_centre = CENTRE

    def __init__(self, folder):
        self.dir = folder
        self.header = folder / "header.spice"
        self.temp = 27.0

    def header_at(self, temperature):
        return self.dir / f"header_{temperature:g}C.spice"


def test_a_case_runs_the_deck_at_the_other_end_from_the_models_pick(tmp_path, monkeypatch):
    """The deck's code, start, temperature and gain, with the fit and the deck stood in for."""
    parameters = drifting()
    tables = model.Tables(parameters)
    seen = {}
    fit = dict(FIT, vi_poly=[0.0, 0.0, 200e6, 4.0e9 - 20e6])        # 4 GHz at +0.1 V

    def code_fit(setup, code, target, temperature=None, name="fit"):
        seen.update(fit_code=code, fit_temperature=temperature, fit_name=name)
        return dict(fit, code=code)

    period = 1 / bench.REFERENCE
    time = np.linspace(0, 14 * period, 1401)
    edges = np.arange(11) * period + 2 * period

    def simulate(setup, deck_fit, vi, name, extra):
        seen.update(header=setup.header, temp=setup.temp, vi=vi, gain=deck_fit["ki_hz_per_v"], extra=extra)
        waves = [np.zeros_like(time) for _ in bench.cycles.VECTORS + tuple(extra)]
        waves[bench.cycles.VECTORS.index("v(xtop.vi)")] = np.full_like(time, CENTRE + 0.1)
        waves[bench.cycles.VECTORS.index("v(xtop.vosc)")] = np.full_like(time, 1.42)
        waves[-1] = np.full_like(time, CENTRE + 0.1) - 0.02 * (time < edges[1])       # the pump's dummy
        return {"vi_step_v": 0.1}, time, waves

    def analyse(setup, deck_fit, placed, time, waves):
        return {"count_error": 0, "sign_errors": 0, "warm_error_hz": -20e6, "first_error_s": 1e-11,
                "ref_edges": edges, "errors": np.zeros(11), "power_w": 0.02, "cint_steps_v": [1e-4] * 10}

    monkeypatch.setattr(bench.operating, "code_fit", code_fit)
    monkeypatch.setattr(bench.cycles, "simulate", simulate)
    monkeypatch.setattr(bench.cycles, "analyse", analyse)
    result = bench.run_case(Setup(tmp_path), parameters, tables, "heated", -40, 125)
    pick = bench.pick(parameters, tables, -40)
    assert seen["fit_code"] == pick["code"] == result["code"] and seen["fit_temperature"] == 125
    assert seen["header"] == tmp_path / "header_125C.spice" and seen["temp"] == 125
    assert result["vi_start_v"] == pick["vi_v"] and seen["extra"] == bench.EXTRA
    assert seen["vi"] == result["vi_deck_v"] == pytest.approx(result["fit_vi_v"])
    assert seen["gain"] == pytest.approx(bench.correction_gain(fit, result["fit_vi_v"] - CENTRE)[0])
    assert result["trip_high_v"] == parameters["125"]["trip_high_v"]
    assert result["vi_settled_v"] == pytest.approx(CENTRE + 0.1) and result["fit_vi_v"] == pytest.approx(CENTRE + 0.1)
    assert result["held"] and result["inside_window"] and result["failure"] is None
    assert not (result["vi_hi_raised"] or result["vi_lo_raised"])
    assert result["dummy_lag_first_v"] == pytest.approx(-0.02, abs=5e-4) and result["dummy_lag_last_v"] == 0
    assert result["end_error_hz"] == pytest.approx(0.0, abs=1.0) and result["cint_steps_v"] == [1e-4] * 10
    assert (tmp_path / "heated_fit.json").exists()


def test_a_deck_that_gives_no_rows_is_a_failed_case(tmp_path, monkeypatch):
    def simulate(*arguments):
        raise bench.spice.SimulationError("3 fb cycles counted on the tank, expected 10")

    monkeypatch.setattr(bench.operating, "code_fit", lambda setup, code, *rest, **named: dict(FIT, code=code))
    monkeypatch.setattr(bench.cycles, "simulate", simulate)
    parameters = drifting()
    result = bench.run_case(Setup(tmp_path), parameters, model.Tables(parameters), "cooled", 125, -40)
    assert not result["held"] and result["count_error"] is None
    assert result["failure"].startswith("the deck at -40 C gave no rows: 3 fb cycles")


def test_figures_of_a_failed_case_leave_out_what_it_lacks(capsys):
    failed = bench.judged(case(case="cooled", failure="the model's search at 125 C ends in cal_fail (parked on code 8)",
                               count_error=None, sign_errors=None, vi_settled_v=None, vi_start_v=None,
                               warm_error_hz=None))
    bench.report(failed)
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["cooled_held"] == "0" and figures["cooled_inside_window"] == "0" and figures["cooled_code"] == "9"
    assert "cooled_count_error" not in figures and "cooled_vi_settled_v" not in figures
    assert lines[-1] == f"cooled failed: {failed['failure']}"
