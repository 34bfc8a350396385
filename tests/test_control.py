import pytest

from tomvara import control

REFERENCE = 125e6
TARGET = 32 * REFERENCE


def fine_frequency(counts):
    """Frequencies whose 4096-cycle counts are exactly COUNTS."""
    return [c / 4096 * TARGET for c in counts]


def searcher(frequencies, reference=REFERENCE):
    return lambda code, window: control.count(frequencies[code], reference, window)


def bank(step_hz=50e6, top_hz=4.35e9):
    return [top_hz - step_hz * code for code in range(16)]


# COUNTER

def test_count_known_answers():
    assert control.count(TARGET, REFERENCE, 512) == 512
    assert control.count(TARGET + 7.8125e6, REFERENCE, 512) == 513
    assert control.count(2 * TARGET, REFERENCE, 512) == 1024
    assert control.count(TARGET + 0.6e6, REFERENCE, 4096) == 4097
    assert control.count(TARGET + 0.6e6, REFERENCE, 4096, phase=0.0) == 4096


@pytest.mark.parametrize("arguments", [(-1.0, REFERENCE, 512), (TARGET, 0.0, 512), (TARGET, REFERENCE, 0),
                                       (TARGET, REFERENCE, 512, 1.0)])
def test_count_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        control.count(*arguments)


# BAND SEARCH

def test_search_picks_the_nearer_neighbour_one_count_off_mid_step():
    frequencies = bank()
    frequencies[7:9] = fine_frequency([4096 + 26, 4096 - 25])
    result = control.band_search(searcher(frequencies))
    assert (result.code, result.cal_fail) == (8, False)

    frequencies[7:9] = fine_frequency([4096 + 25, 4096 - 26])
    result = control.band_search(searcher(frequencies))
    assert (result.code, result.cal_fail) == (7, False)
    assert [window for _, window, _ in result.counts] == [512] * 4 + [4096] * 2


def test_search_reads_binary_then_neighbours():
    result = control.band_search(searcher(bank(top_hz=4.35e9)))
    assert [code for code, _, _ in result.counts] == [8, 4, 6, 7, 7, 8]
    assert result.code == 7


@pytest.mark.parametrize("beyond_hz, fails", [(24e6, False), (26e6, True)])
def test_search_top_end_code_within_half_a_step(beyond_hz, fails):
    frequencies = bank(top_hz=TARGET - beyond_hz)
    result = control.band_search(searcher(frequencies))
    assert result.cal_fail == fails
    assert result.code == (8 if fails else 0)


@pytest.mark.parametrize("beyond_hz, fails", [(24e6, False), (26e6, True)])
def test_search_bottom_end_code_within_half_a_step(beyond_hz, fails):
    frequencies = bank(top_hz=TARGET + beyond_hz + 15 * 50e6)
    result = control.band_search(searcher(frequencies))
    assert result.cal_fail == fails
    assert result.code == (8 if fails else 15)


@pytest.mark.parametrize("reference", [100e6, 150e6])
def test_search_fails_out_of_range(reference):
    result = control.band_search(searcher(bank(), reference))
    assert result.cal_fail and result.code == 8


def test_search_fails_on_a_frozen_count():
    result = control.band_search(lambda code, window: window + 3)
    assert result.cal_fail and result.code == 8


def test_search_fails_on_a_count_rising_with_code():
    result = control.band_search(searcher(list(reversed(bank()))))
    assert result.cal_fail


def test_search_rejects_a_garbled_count():
    with pytest.raises((TypeError, ValueError)):
        control.band_search(lambda code, window: None)
    with pytest.raises(ValueError):
        control.band_search(lambda code, window: "many")


# LOCK DETECTOR

def locked(window=16):
    detector = control.LockDetector(window)
    for _ in range(4 * window):
        detector.step(1)
    assert detector.lock
    return detector


def test_lock_after_exactly_four_windows():
    detector = control.LockDetector(16)
    flags = [detector.step(1) for _ in range(4 * 16)]
    assert flags.index(True) == 4 * 16 - 1


def test_windows_two_counts_off_never_lock():
    detector = control.LockDetector(16)
    for cycle in range(40 * 16):
        detector.step(2 if cycle % 8 == 0 else 1)
    assert not detector.lock


def test_one_lost_edge_is_minus_one_and_a_second_loses_lock():
    detector = locked()
    detector.step(0)
    assert detector.lock and detector.difference == -1
    for _ in range(100):
        detector.step(1)
    assert detector.difference == -1
    detector.step(0)
    assert not detector.lock and detector.lost_count


def test_an_extra_edge_is_plus_one():
    detector = locked()
    detector.step(2)
    assert detector.lock and detector.difference == 1
    detector.step(0)
    assert detector.lock and detector.difference == 0


@pytest.mark.parametrize("first, then", [(0, 2), (2, 0)])
def test_a_shift_of_two_from_an_offset_difference_loses_lock(first, then):
    detector = locked()
    detector.step(first)
    for _ in range(50):
        detector.step(1)
    assert detector.lock and abs(detector.difference) == 1
    detector.step(then)
    assert detector.lock and detector.difference == 0
    detector.step(then)
    assert not detector.lock and detector.lost_count


def test_alternating_edges_hold_lock():
    detector = locked()
    for cycle in range(1000):
        detector.step(2 if cycle % 2 else 0)
    assert detector.lock


@pytest.mark.parametrize("high, low", [(True, False), (False, True)])
def test_monitor_flag_loses_lock_after_the_synchroniser(high, low):
    detector = locked()
    assert detector.step(1, vi_hi=high, vi_lo=low)
    assert detector.step(1)
    assert not detector.step(1)
    assert (detector.lost_vi_hi, detector.lost_vi_lo, detector.lost_count) == (high, low, False)


def test_lock_detector_rejects_bad_input():
    with pytest.raises(ValueError):
        control.LockDetector(1)
    with pytest.raises(ValueError):
        control.LockDetector(16).step(-1)


# DUTY SEARCH

def comparator(point, offset):
    """duty_hi of a detector whose crossing sits at POINT codes, offset by OFFSET codes with chop low."""
    return lambda chop, trim: trim > point - (offset if chop == 0 else -offset)


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_duty_search_averages_out_the_offset(offset):
    result = control.duty_search(comparator(10.8, offset))
    assert abs(result.trim - 10.8) <= 1
    assert (result.code_low < result.code_high) == (offset > 0)
    assert len(result.decisions) == 10


def test_duty_search_known_codes():
    result = control.duty_search(comparator(10.8, 3.0))
    assert (result.code_low, result.code_high, result.trim) == (7, 13, 10)
    assert [trim for _, trim, _ in result.decisions[:5]] == [16, 8, 4, 6, 7]


def test_duty_search_ends():
    assert control.duty_search(lambda chop, trim: False).trim == 31
    assert control.duty_search(lambda chop, trim: True).trim == 0
