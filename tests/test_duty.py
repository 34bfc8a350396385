import numpy as np
import pytest

from tomvara import duty, spice
from tomvara.measure import MeasureError

PERIOD = 500e-12
SUPPLY = 1.8


def clock_wave(width, cycles=12, edge=20e-12, delay=100e-12, points=40000, drift=0.0):
    """Trapezoid clock whose half-supply width is WIDTH (s), widening by DRIFT (s) a cycle."""
    time = np.linspace(0, delay + cycles * PERIOD, points)
    cycle = np.floor((time - delay) / PERIOD)
    phase = time - delay - cycle * PERIOD
    high = width + drift * cycle
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    tail = np.clip((phase - (PERIOD - edge / 2)) / edge, 0, 1)
    return time, SUPPLY * np.maximum(np.minimum(rise, fall), tail)


# CLOCK READINGS

@pytest.mark.parametrize("fraction", [0.3, 0.7])
def test_duty_and_level_of_a_known_clock(fraction):
    time, value = clock_wave(fraction * PERIOD)
    duty_pct, level_pct = duty.clock(time, value, SUPPLY, 1e-9, halves_within=0.01)
    assert duty_pct == pytest.approx(100 * fraction, abs=0.01)
    assert level_pct == pytest.approx(100 * fraction, abs=0.05)


def test_duty_of_the_inverted_clock():
    time, value = clock_wave(0.3 * PERIOD)
    assert duty.clock(time, SUPPLY - value, SUPPLY, 1e-9)[0] == pytest.approx(70.0, abs=0.01)


def test_level_follows_the_supply_it_is_given():
    time, value = clock_wave(0.4 * PERIOD)
    with pytest.raises(MeasureError):
        duty.clock(time, value, 2 * SUPPLY, 1e-9)


def test_a_clock_still_moving_fails_the_settling_check():
    time, value = clock_wave(0.45 * PERIOD, drift=0.5e-12)
    duty.clock(time, value, SUPPLY, 1e-9)
    with pytest.raises(MeasureError, match="moved"):
        duty.clock(time, value, SUPPLY, 1e-9, halves_within=0.02)


@pytest.mark.parametrize("change", ["nan", "flat", "short", "backwards"])
def test_garbled_clock_fails(change):
    time, value = clock_wave(0.5 * PERIOD)
    if change == "nan":
        value[len(value) // 2] = np.nan
    elif change == "flat":
        value = np.full_like(value, SUPPLY)
    elif change == "short":
        time, value = time[:4000], value[:4000]
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        duty.clock(time, value, SUPPLY, 0.0)


# RESTART POINT

@pytest.mark.parametrize("fraction", [0.3, 0.7])
def test_restart_falls_in_the_middle_of_the_low_phase(fraction):
    time, value = clock_wave(fraction * PERIOD, edge=1e-12)
    at = duty.restart_time(time, value, fraction * SUPPLY, SUPPLY)
    rising = 100e-12 + 11 * PERIOD
    assert at - (rising - PERIOD) == pytest.approx((fraction + (1 - fraction) / 2) * PERIOD, abs=1e-12)


def test_restart_needs_a_whole_cycle():
    time, value = clock_wave(0.5 * PERIOD, cycles=1)
    with pytest.raises(MeasureError):
        duty.restart_time(time[:100], value[:100], SUPPLY / 2, SUPPLY)


# RAW FILES

def write_raw(path, names, data, points=None):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def test_raw_file_and_node_voltages(tmp_path):
    names = ["time", "v(a)", "v(xdet.avg)", "v(xm1.m#body)", "i(vdd)", "v(b)"]
    data = np.array([[0.0, 0.0, 1.0, 5.0, 1e-3, 1.8], [1e-9, 1.0, 1.0, 5.0, 1e-3, 0.0]])
    write_raw(tmp_path / "run.raw", names, data)
    read_names, read_data = duty.read_raw(tmp_path / "run.raw")
    assert read_names == names
    assert read_data == pytest.approx(data)
    nodes = duty.node_voltages(read_names, read_data, 0.25e-9, leave_out=("xdet",))
    assert nodes == pytest.approx({"a": 0.25, "b": 1.35})


def test_raw_file_cut_short_fails(tmp_path):
    data = np.array([[0.0, 1.0], [1e-9, 2.0]])
    write_raw(tmp_path / "run.raw", ["time", "v(a)"], data, points=3)
    with pytest.raises(MeasureError):
        duty.read_raw(tmp_path / "run.raw")
    with pytest.raises(MeasureError):
        duty.read_raw(tmp_path / "missing.raw")
    (tmp_path / "text.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        duty.read_raw(tmp_path / "text.raw")


def test_node_voltages_outside_the_run_fail():
    with pytest.raises(MeasureError):
        duty.node_voltages(["time", "v(a)"], np.array([[0.0, 0.0], [1e-9, 1.0]]), 2e-9)


# DUTY SEARCH

def linear_detector(offset, slope=0.25, centre=16.0):
    """duty_hi of a clock 50 % at CENTRE, SLOPE % a code, read OFFSET % high with chop low."""
    def decide(code, chop):
        return 50 + slope * (code - centre) + (offset if chop == 0 else -offset) > 50
    return decide


def test_search_cancels_the_offset():
    low, high, final, trials = duty.search(linear_detector(0.6))
    assert (low, high, final) == (13, 18, 16)
    assert [code for _, code, _ in trials[:5]] == [16, 8, 12, 14, 13]
    assert [chop for chop, _, _ in trials] == [0] * 5 + [1] * 5
    assert trials[5][1] == 16


def test_search_offset_of_the_other_sign():
    low, high, final, _ = duty.search(linear_detector(-0.6))
    assert (low, high, final) == (18, 13, 16)


def test_search_rounds_the_mean_up():
    assert duty.search(lambda code, chop: code > (13 if chop == 0 else 20))[:3] == (13, 20, 17)
    assert duty.search(lambda code, chop: code > (20 if chop == 0 else 13))[:3] == (20, 13, 17)


def test_search_at_the_ends_of_the_range():
    assert duty.search(lambda code, chop: False)[:3] == (31, 31, 31)
    assert duty.search(lambda code, chop: True)[:3] == (0, 0, 0)


# DETECTOR STARTING GUESS

def bench_chain():
    return spice.bench_module("duty").Chain(setup=None)


def start_data(average, output, reference=0.9):
    names = ["time", "v(fclk)", "v(xdet.avg_clk)", "v(xdet.avg_ref)", "v(xdet.o2)", "v(xdet.m1#body)"]
    return names, np.array([[0.0, 0.1, average, reference, output, 0.0], [1e-12, 0.2, average, reference, 0.9, 0.0]])


def test_guess_takes_the_nearest_run_in_the_same_chop_state():
    chain = bench_chain()
    assert chain.guess(0, 0.9) == ""
    chain.keep_start(0, *start_data(0.85, 0.0))
    chain.keep_start(0, *start_data(0.97, 1.8))
    chain.keep_start(1, *start_data(0.94, 0.5))
    assert chain.guess(0, 0.95).splitlines() == [".nodeset v(xdet.avg_ref)=0.9", ".nodeset v(xdet.o2)=1.8"]
    assert chain.guess(0, 0.86).splitlines()[1] == ".nodeset v(xdet.o2)=0"
    assert chain.guess(1, 0.80).splitlines()[1] == ".nodeset v(xdet.o2)=0.5"


def test_guess_prefers_the_same_side_of_the_reference():
    chain = bench_chain()
    chain.keep_start(0, *start_data(0.85, 0.0))
    chain.keep_start(0, *start_data(0.91, 1.8))
    assert chain.guess(0, 0.89).splitlines()[1] == ".nodeset v(xdet.o2)=0"
    assert chain.guess(0, 0.905).splitlines()[1] == ".nodeset v(xdet.o2)=1.8"


def test_start_without_detector_reference_fails():
    chain = bench_chain()
    with pytest.raises(spice.SimulationError):
        chain.keep_start(0, ["time", "v(xdet.avg_clk)", "v(xdet.o2)"], np.array([[0.0, 0.9, 0.1], [1e-12, 0.9, 0.2]]))
