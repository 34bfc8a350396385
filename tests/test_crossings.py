import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

ROWS = [
    {"name": "tuning_low", "figure": "vco.fmin_ghz", "max": 3.9},
    {"name": "tuning_high", "figure": "vco.fmax_ghz", "min": 4.1},
    {"name": "oxide_stress", "figure": "vco.stress_v", "max": 1.95, "stretch": True},
    {"name": "lock_typical", "figure": "loop.hold_error_ps", "max": 25, "corners": ["tt"]},
]


# FIGURES

def test_figures_are_read_from_their_lines():
    text = "bench vco at x: wall time 3 s\nfmin_ghz = 3.674\nnoise line = here\nfmax_ghz = 4.452\n"
    assert crossings.parse_figures(text) == {"fmin_ghz": 3.674, "fmax_ghz": 4.452}


@pytest.mark.parametrize("text", ["fmin_ghz = 3.6x\n", "fmin_ghz = nan\n", "fmin_ghz = 1\nfmin_ghz = 2\n"],
                         ids=["garbled", "not a number", "two values"])
def test_a_garbled_figure_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(text)


# ROWS

def verdict_of(figures, name):
    return {row: verdict for row, _, _, _, verdict in crossings.judge_rows("vco", figures, ROWS)}[name]


@pytest.mark.parametrize("low, verdict", [(3.89, "pass"), (3.91, "fail")])
def test_a_max_row_passes_only_under_its_limit(low, verdict):
    assert verdict_of({"fmin_ghz": low, "fmax_ghz": 4.2, "stress_v": 1.0}, "tuning_low") == verdict


@pytest.mark.parametrize("high, verdict", [(4.11, "pass"), (4.09, "fail")])
def test_a_min_row_passes_only_over_its_limit(high, verdict):
    assert verdict_of({"fmin_ghz": 3.8, "fmax_ghz": high, "stress_v": 1.0}, "tuning_high") == verdict


def test_a_missing_figure_fails_and_a_stretch_row_is_reported():
    table = {row: verdict for row, _, _, _, verdict in crossings.judge_rows("vco", {"stress_v": 2.5}, ROWS)}
    assert table["tuning_low"].startswith("fail") and table["tuning_high"].startswith("fail")
    assert table["oxide_stress"] == "stretch"
    assert table["lock_typical"] == "not at crossings"


def test_a_failed_run_fails_even_with_good_figures():
    entry = {"bench": "vco", "crossing": "slow_cold", "error": "exit 1: no oscillation",
             "figures": {"fmin_ghz": 3.8, "fmax_ghz": 4.2, "stress_v": 1.0}}
    assert not crossings.verdicts(entry, {"vco": ROWS}, 1.71)[1]
    entry["error"] = None
    assert crossings.verdicts(entry, {"vco": ROWS}, 1.71)[1]


# BLOCK DECKS

@pytest.mark.parametrize("trip, verdict", [(1300, "pass"), (1320, "fail")])
def test_deck_bound_follows_the_supply(trip, verdict):
    table = crossings.judge_deck("vi_mon", {"trip_low_mv": 500, "trip_high_mv": trip}, 1.71)
    assert dict((name, result) for name, _, _, result in table)["trip_high_mv"] == verdict


def test_deck_without_its_expected_figure_fails():
    table = crossings.judge_deck("pump_off", {"vp_move_mv": 1.0}, 1.8)
    assert dict((name, result) for name, _, _, result in table)["vi_move_mv"].startswith("fail")


def test_locked_rows_of_the_row_benches_are_found():
    rows = crossings.spec_rows()
    assert {row["name"] for row in rows["vco"]} >= {"tuning_low", "tuning_high", "band_overlap"}
    assert {row["name"] for row in rows["cycles"]} >= {"cycles_count", "cycles_correction"}


# SLOTS

def test_the_loop_bench_runs_alone(monkeypatch):
    import concurrent.futures
    import threading
    import time

    busy, peaks, lock = [], [], threading.Lock()

    def fake(bench, crossing):
        with lock:
            busy.append(bench)
            peaks.append(list(busy))
        time.sleep(0.02)
        with lock:
            busy.remove(bench)
        return {"bench": bench}

    monkeypatch.setattr(crossings, "run", fake)
    slots = crossings.Slots(2)
    jobs = ["loop", "vco", "loop", "gm", "lf", "cycles"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda bench: slots(bench, "slow_cold"), jobs))
    assert all(len(running) <= 2 for running in peaks)
    assert all(running == ["loop"] for running in peaks if "loop" in running)
    assert any(len(running) == 2 for running in peaks)


@pytest.mark.parametrize("text, failed", [
    ("vp_rest_mv = 900\nlf bench: vi did not settle under preset\n", True),
    ("pfd bench: a pulse measure failed\n", True),
    ("freq_ghz = 4.0\nno oscillation\n", True),
    ("vp_rest_mv = 900\npreset_settle_ns = 3500\n", False),
])
def test_a_deck_that_reports_a_failed_measure_fails(text, failed):
    assert (crossings.reported_failure(text) is not None) == failed


def test_ngspice_stepping_notes_are_not_failures():
    assert crossings.reported_failure("Warning: gmin stepping failed\nNote: source stepping failed\n") is None


def test_a_pending_row_without_its_figure_is_not_a_failure():
    rows = [{"name": "model_agreement", "figure": "loop.model_error_pct", "max": 20},
            {"name": "lock_corners", "figure": "loop.hold_error_ps", "max": 25}]
    table = crossings.judge_rows("loop", {"hold_error_ps": 30.0}, rows, {"model_agreement"})
    verdicts = {row: verdict for row, _, _, _, verdict in table}
    assert verdicts == {"model_agreement": "pending (no figure)", "lock_corners": "fail"}
    table = crossings.judge_rows("loop", {"hold_error_ps": 3.0, "model_error_pct": 40.0}, rows,
                                 {"model_agreement"})
    assert {row: verdict for row, _, _, _, verdict in table}["model_agreement"] == "fail"


def test_pending_rows_are_read_from_the_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("tomvara:spec:integral_cover  not built\ncrossings  not run\n"
                    "tomvara:goals:power_total_mw  not built\n")
    assert crossings.pending_rows(path) == {"integral_cover"}
