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
    assert table["lock_typical"] == "sign-off corners only"


def test_a_failed_run_fails_even_with_good_figures():
    entry = {"bench": "vco", "corner": "slow_cold", "error": "exit 1: no oscillation",
             "figures": {"fmin_ghz": 3.8, "fmax_ghz": 4.2, "stress_v": 1.0}}
    assert not crossings.verdicts(entry, {"vco": ROWS}, 1.71)[1]
    entry["error"] = None
    assert crossings.verdicts(entry, {"vco": ROWS}, 1.71)[1]


# BLOCK DECKS

@pytest.mark.parametrize("vdd", [1.71, 1.89])
@pytest.mark.parametrize("low, high, verdicts", [(250, 950, ("pass", "pass")), (190, 1020, ("fail", "fail")),
                                                 (200, 1000, ("pass", "pass"))])
def test_the_monitor_window_holds_at_every_supply(vdd, low, high, verdicts):
    # the window is on vosc, so its bounds do not move with vdd
    table = crossings.judge_deck("vi_mon", {"trip_low_mv": low, "trip_high_mv": high}, vdd)
    results = dict((name, result) for name, _, _, result in table)
    assert (results["trip_low_mv"], results["trip_high_mv"]) == verdicts


@pytest.mark.parametrize("vdd, expected", [(1.71, 1310), (1.89, 1490)])
def test_a_bound_below_the_supply_follows_it(vdd, expected):
    assert crossings.bound("vdd-400", vdd) == pytest.approx(expected)
    assert crossings.bound(1000, vdd) == 1000
    with pytest.raises(crossings.CrossingError):
        crossings.bound("vdd+400", vdd)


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


# CORNERS

def test_the_corners_are_the_four_crossings_and_twelve_vertices():
    table = crossings.corner_table()
    assert [name for name in table if table[name]["kind"] == "crossing"] == list(crossings.corners.CROSSINGS)
    vertices = [name for name in table if table[name]["kind"] == "vertex"]
    assert len(vertices) == 12 and {"tt_1v71_cold", "ss_1v89_hot", "ff_1v89_hot"} <= set(vertices)
    assert table["ss_1v71_cold"]["res"] == "high" and table["ff_1v89_hot"]["vdd"] == 1.89


def test_a_subset_of_corners_keeps_the_table_order():
    table = crossings.corner_table()
    assert crossings.pick_corners(["tt_1v71_cold", "slow_cold"], table) == ["slow_cold", "tt_1v71_cold"]
    assert crossings.pick_corners(["vertices"], table) == [name for name in table if "_1v" in name]
    assert crossings.pick_corners(None, table) == list(table)


def test_an_unknown_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.pick_corners(["tt", "nokit_1v8_warm"], crossings.corner_table())


def test_the_estimate_counts_every_corner(monkeypatch):
    monkeypatch.setattr(crossings, "MINUTES", {"gm": 0.5, "loop": 7})
    cpu, wall = crossings.estimate(["gm", "loop", "lf"], ["slow_cold", "tt_1v71_cold"], 2)
    assert cpu == pytest.approx(16) and wall == pytest.approx(8)
    assert crossings.estimate(["loop"], ["slow_cold"], 8)[1] == pytest.approx(7)


# DUTY

def duty_status(figures):
    rows = {"duty": [{"name": "duty_trimmed", "figure": "duty.trimmed_pct", "min": 48, "max": 52},
                     {"name": "duty_trimmed_mismatch", "figure": "duty.trimmed_pct", "min": 48, "max": 52,
                      "samples": 8, "corners": ["tt", "slow", "fast"]}]}
    entry = {"bench": "duty", "corner": "ff_1v89_hot", "error": None, "cpu_s": 90.0,
             "figures": dict({"trimmed_pct": 50.1, "code_chop_low": 15, "code_chop_high": 17, "code": 16},
                             **figures)}
    return crossings.status(entry, rows, 1.89, frozenset())


@pytest.mark.parametrize("figures, state", [
    ({}, "met"),
    ({"trimmed_pct": 47.9}, "missed"), ({"trimmed_pct": 48.1}, "met"),
    ({"trimmed_pct": 52.1}, "missed"), ({"trimmed_pct": 51.9}, "met"),
    ({"code": 3}, "missed"), ({"code": 4}, "met"), ({"code": 27}, "met"), ({"code": 28}, "missed"),
    ({"code_chop_low": 0}, "missed"), ({"code_chop_high": 31}, "missed"),
])
def test_duty_is_judged_on_its_row_and_its_trim_codes(figures, state):
    assert duty_status(figures)[0] == state


def test_a_miss_names_its_row_and_figure():
    state, detail = duty_status({"trimmed_pct": 53.25, "code": 0})
    assert state == "missed"
    assert "duty_trimmed 53.25 (min 48 max 52)" in detail and "code 0 (min 4 max 27)" in detail


def test_a_duty_run_without_its_codes_misses():
    entry = {"bench": "duty", "corner": "tt_1v71_cold", "error": None, "cpu_s": 1.0,
             "figures": {"trimmed_pct": 50.0}}
    state, detail = crossings.status(entry, {"duty": []}, 1.71, frozenset())
    assert state == "missed" and "code no figure" in detail


# RUNS

def test_a_crash_is_a_failure_with_its_last_line():
    entry = crossings.entry_of("vco", "tt_1v71_cold", 1, "fmin_ghz = 3.8\n",
                               "Traceback\n  File x\nvco: timestep too small at 2e-11\n", "", 12.0)
    assert crossings.status(entry, {"vco": ROWS}, 1.71, frozenset()) == (
        "failed", "exit 1: vco: timestep too small at 2e-11")


@pytest.mark.parametrize("stdout, error", [
    ("", "no figures printed"),
    ("bench gm at x: wall time 3 s\n", "no figures printed"),
    ("ratio_min = 4.x\n", "figure ratio_min is not a number: '4.x'"),
    ("ratio_min = inf\n", "figure ratio_min is not finite: 'inf'"),
])
def test_a_run_with_no_figure_or_a_garbled_one_fails(stdout, error):
    entry = crossings.entry_of("gm", "ss_1v89_hot", 0, stdout, "", "", 3.0)
    assert entry["error"] == error
    assert crossings.status(entry, {"gm": []}, 1.89, frozenset())[0] == "failed"


def test_a_deck_failure_names_the_log_line():
    log = "Circuit: pfd\nfigure_error_ps = 3\nError: no such vector up_pulse\nmore\n"
    entry = crossings.entry_of("pfd", "slow_cold", 2, "tail of the log\n", "make: *** [pfd] Error 1\n", log, 5.0)
    assert entry["error"] == "exit 2: Error: no such vector up_pulse"


def test_a_deck_without_its_log_fails():
    entry = crossings.entry_of("lf", "fast_hot", 0, "", "", "", 1.0)
    assert entry["error"] == "no figures printed"


def test_a_timed_out_run_fails():
    entry = crossings.entry_of("loop", "fast_hot", None, "hold_error_ps = 3\n", "", "", 9.0)
    assert entry["error"].startswith("timed out")


# CPU TIME

BUSY = ("import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}: pass\n")


def test_the_cpu_time_of_a_run_counts_its_children():
    child = BUSY.format(seconds=0.3)
    parent = (f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {child!r}], check=True)\n"
              + BUSY.format(seconds=0.3) + "print('x = 1')\n")
    code, stdout, _, cpu = crossings.execute([sys.executable, "-c", parent], None)
    assert code == 0 and stdout == "x = 1\n"
    assert 0.55 < cpu < 1.0


def test_a_run_over_its_time_is_stopped():
    code, _, _, _ = crossings.execute([sys.executable, "-c", "import time\ntime.sleep(30)"], None, timeout=0.5)
    assert code is None


# WORST CASE

@pytest.mark.parametrize("values, expected", [
    ([("a", 3.7, None, 3.9), ("b", 3.85, None, 3.9)], "b"),
    ([("b", 3.85, None, 3.9), ("a", 3.7, None, 3.9)], "b"),
    ([("a", 4.3, 4.1, None), ("b", 4.12, 4.1, None)], "b"),
    ([("b", 4.12, 4.1, None), ("a", 4.3, 4.1, None)], "b"),
    ([("a", 49.0, 48, 52), ("b", 51.5, 48, 52)], "b"),
    ([("b", 51.5, 48, 52), ("a", 49.0, 48, 52)], "b"),
    ([("a", 53.0, 48, 52), ("b", 47.5, 48, 52)], "a"),
    ([("b", 47.5, 48, 52), ("a", 53.0, 48, 52)], "a"),
])
def test_the_worst_is_the_least_margin_in_either_order(values, expected):
    assert crossings.worst(values)[0] == expected


def test_a_tie_keeps_the_first_and_an_empty_list_fails():
    assert crossings.worst([("a", 3.8, None, 3.9), ("b", 3.8, None, 3.9)])[0] == "a"
    with pytest.raises(crossings.CrossingError):
        crossings.worst([])
    with pytest.raises(crossings.CrossingError):
        crossings.worst([("a", 1.0, None, None)])


# LIMITS

def test_a_garbled_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gm_margin"\nfigure = "gm.ratio_min"\nmin = "three"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.spec_rows(path)


def test_a_limits_file_without_a_bench_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gm_margin"\nfigure = "gm.ratio_min"\nmin = 3\n')
    with pytest.raises(crossings.CrossingError, match="duty"):
        crossings.spec_rows(path)
    with pytest.raises(FileNotFoundError):
        crossings.spec_rows(tmp_path / "missing.toml")


def test_the_locked_duty_and_vco_limits_are_read():
    rows = {row["name"]: row for bench in crossings.spec_rows().values() for row in bench}
    assert rows["duty_trimmed"]["min"] == 48 and rows["duty_trimmed"]["max"] == 52
    assert rows["tuning_low"]["max"] == 3.9


# RECORD

def test_the_record_lists_every_run_not_met(tmp_path):
    rows = {"vco": ROWS, "duty": []}
    entries = [
        {"bench": "vco", "corner": "ff_1v89_hot", "error": None, "cpu_s": 300.0,
         "figures": {"fmin_ghz": 3.7, "fmax_ghz": 4.098, "stress_v": 1.9}},
        {"bench": "duty", "corner": "ff_1v89_hot", "error": None, "cpu_s": 80.0,
         "figures": {"trimmed_pct": 50.2, "code_chop_low": 0, "code_chop_high": 0, "code": 0}},
        {"bench": "vco", "corner": "tt_1v71_cold", "error": "exit 1: vco: timestep too small", "cpu_s": 20.0,
         "figures": {}},
        {"bench": "gm", "corner": "slow_cold", "error": None, "cpu_s": 30.0, "figures": {"ratio_min": 4.8}},
    ]
    path = tmp_path / "record.md"
    summary = crossings.record(entries, dict(rows, gm=[]), path, "now", 1,
                               ["slow_cold", "tt_1v71_cold", "ff_1v89_hot"], ("abc1234", []))
    text = path.read_text()
    assert "on commit `abc1234`" in text
    assert "| `ff_1v89_hot` | `vco` | missed | tuning_high 4.098 (min 4.1) | 300 |" in text
    assert "| `ff_1v89_hot` | `duty` | missed |" in text
    assert "| `tt_1v71_cold` | `vco` | failed | exit 1: vco: timestep too small | 20 |" in text
    assert "| `vco` | tuning_high | `fmax_ghz` | min 4.1 | 4.098 | `ff_1v89_hot` | 1 | fail |" in text
    assert summary == {"slow_cold": [], "tt_1v71_cold": ["vco"], "ff_1v89_hot": ["vco", "duty"]}
