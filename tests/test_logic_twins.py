import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from tomvara import control, model  # noqa: E402


def recorded(tmp_path, name):
    """Trace of one logic-bench case run in Icarus."""
    sets = logic.load_sets()
    case = next(c for c in logic.cases(sets) if c[0] == name)
    binary = logic.compile_bench(tmp_path)
    trace = tmp_path / f"{name}.trace"
    failures, crashed = logic.run_case(binary, tmp_path, case, sets, trace=trace)
    assert (failures, crashed) == (0, False)
    lines = [line.split() for line in trace.read_text().splitlines()]
    return case, sets[case[2]], lines


@pytest.fixture(scope="module", params=["slips_lost", "vi_high"])
def trajectory(request, tmp_path_factory):
    return recorded(tmp_path_factory.mktemp(request.param), request.param)


def test_lock_detector_twin_follows_the_rtl(trajectory):
    _, _, lines = trajectory
    cycles = [[int(v) for v in line[2:]] for line in lines if line[0] == "cycle"]
    detector = control.LockDetector(256)
    mismatches = 0
    locks = losses = 0
    for previous, present, following in zip(cycles, cycles[1:], cycles[2:]):
        count, high, low, enable = present[0], present[1], present[2], present[3]
        detector.step((count - previous[0]) % 65536, high, low, enable)
        mismatches += detector.lock != bool(following[4])
        if enable:
            mismatches += detector.difference != following[5]
        locks += detector.lock and not present[4]
        losses += present[4] and not detector.lock
    assert mismatches == 0
    assert locks >= 1 and losses >= 1


def test_band_search_twin_reads_the_same_counts(trajectory):
    case, entry, lines = trajectory
    counts = [tuple(int(v) for v in line[1:]) for line in lines if line[0] == "count"]
    final = [int(v) for v in next(line for line in lines if line[0] == "final")[1:]]
    replay = iter(counts)

    def count_at_code(code, window):
        recorded_code, recorded_window, reading = next(replay)
        assert (recorded_code, recorded_window) == (code, window)
        return reading

    result = control.band_search(count_at_code)
    assert (result.code, result.cal_fail) == (final[0], bool(final[4]))

    parameters, table, temperature = logic.table_of(entry)
    tables = model.Tables(parameters)
    for code, window, reading in counts:
        hertz = tables.frequency(code, table["vi_preset_v"], table["v_rest_v"], temperature)
        assert abs(control.count(hertz, case[3], window) - reading) <= 1


def test_duty_search_twin_takes_the_same_decisions(trajectory):
    _, _, lines = trajectory
    decisions = [tuple(int(v) for v in line[1:]) for line in lines if line[0] == "duty"]
    final = [int(v) for v in next(line for line in lines if line[0] == "final")[1:]]
    replay = iter(decisions)

    def duty_hi_at(chop, trim):
        recorded_chop, recorded_trim, high = next(replay)
        assert (recorded_chop, recorded_trim) == (chop, trim)
        return high

    result = control.duty_search(duty_hi_at)
    assert (result.trim, result.code_low, result.code_high) == (final[1], final[2], final[3])
