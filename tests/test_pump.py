import re
import types

import numpy as np
import pytest
from scipy import special

from tomvara import levels, operating, pumps, spice
from tomvara.pumps import PumpError

REFERENCE = 125e6


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def sideband_db(deviation, reference=REFERENCE):
    beta = deviation / reference
    return 20 * np.log10(special.jv(1, beta) / special.jv(0, beta))


# SIDEBANDS

def test_sine_deviation_gives_the_bessel_sideband():
    time = uneven_time(12 / REFERENCE, 12 * 400)
    deviation = 1e6 * np.cos(2 * np.pi * REFERENCE * time)
    lower, upper = pumps.sidebands(time, deviation, REFERENCE, 8)
    assert lower == pytest.approx(sideband_db(1e6), abs=0.1)
    assert upper == pytest.approx(sideband_db(1e6), abs=0.1)


def test_large_deviation_follows_the_bessel_ratio():
    time = uneven_time(6 / REFERENCE, 6 * 500)
    deviation = 40e6 * np.sin(2 * np.pi * REFERENCE * time + 0.3)
    lower, upper = pumps.sidebands(time, deviation, REFERENCE, 4)
    assert upper == pytest.approx(sideband_db(40e6), abs=0.1)


def test_twice_the_gain_raises_the_spur_6_db():
    time = uneven_time(10 / REFERENCE, 10 * 300)
    vp = 0.9 + 0.02 * np.cos(2 * np.pi * REFERENCE * time)
    vi = np.full_like(time, 0.9)
    single = pumps.spur(time, vp, vi, 50e6, 200e6, REFERENCE, 8)
    double = pumps.spur(time, vp, vi, 100e6, 200e6, REFERENCE, 8)
    assert single == pytest.approx(sideband_db(1e6), abs=0.1)
    assert double - single == pytest.approx(20 * np.log10(2), abs=0.05)


def test_vi_ripple_enters_through_ki():
    time = uneven_time(10 / REFERENCE, 10 * 300)
    vp = np.full_like(time, 0.9)
    vi = 0.9 + 1e-3 * np.cos(2 * np.pi * REFERENCE * time)
    assert pumps.spur(time, vp, vi, 50e6, 200e6, REFERENCE, 8) == pytest.approx(
        sideband_db(0.2e6), abs=0.1)


def test_spur_is_the_larger_sideband_in_both_orders():
    time = uneven_time(10 / REFERENCE, 10 * 400)
    angle = 2 * np.pi * REFERENCE * time
    deviation = 20e6 * np.cos(angle) + 30e6 * np.cos(2 * angle)
    lower, upper = pumps.sidebands(time, deviation, REFERENCE, 8)
    flipped_lower, flipped_upper = pumps.sidebands(time, -deviation, REFERENCE, 8)
    assert abs(lower - upper) > 0.5
    assert flipped_lower == pytest.approx(upper, abs=1e-6)
    assert flipped_upper == pytest.approx(lower, abs=1e-6)

    vi = np.zeros_like(time)
    forward = pumps.spur(time, deviation / 50e6, vi, 50e6, 200e6, REFERENCE, 8)
    backward = pumps.spur(time, -deviation / 50e6, vi, 50e6, 200e6, REFERENCE, 8)
    assert forward == pytest.approx(max(lower, upper)) == pytest.approx(backward)


def test_steady_frequency_offset_is_no_spur():
    time = uneven_time(10 / REFERENCE, 10 * 300)
    deviation = 3e6 + 1e6 * np.cos(2 * np.pi * REFERENCE * time)
    assert max(pumps.sidebands(time, deviation, REFERENCE, 8)) == pytest.approx(sideband_db(1e6), abs=0.1)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short", "shape"])
def test_garbled_waveform_fails(damage):
    time = uneven_time(10 / REFERENCE, 3000)
    vp = 0.9 + 0.01 * np.cos(2 * np.pi * REFERENCE * time)
    vi = np.full_like(time, 0.9)
    cycles = 8
    if damage == "nan":
        vp[100] = np.nan
    elif damage == "backwards":
        time[200], time[201] = time[201], time[200]
    elif damage == "short":
        cycles = 11
    else:
        vi = vi[:-1]
    with pytest.raises(PumpError):
        pumps.spur(time, vp, vi, 50e6, 200e6, REFERENCE, cycles)


def test_missing_waveform_fails():
    with pytest.raises(PumpError):
        pumps.spur([], [], [], 50e6, 200e6, REFERENCE, 1)


# CHARGE CURVE

def curve(offsets, q0=0.15e-15, up=30e-6, dn=32e-6):
    offsets = np.asarray(offsets)
    return q0 + up * np.maximum(offsets, 0) + dn * np.minimum(offsets, 0)


def test_fit_recovers_each_side():
    offsets = np.array(pumps.CURVE_OFFSETS)
    q0, up, dn = pumps.fit_curve(offsets, curve(offsets))
    assert q0 == pytest.approx(0.15e-15, rel=1e-9)
    assert up == pytest.approx(30e-6, rel=1e-9)
    assert dn == pytest.approx(32e-6, rel=1e-9)

    q0, up, dn = pumps.fit_curve(offsets, curve(offsets, up=32e-6, dn=30e-6))
    assert (up, dn) == pytest.approx((32e-6, 30e-6), rel=1e-9)


def test_fit_refuses_a_falling_curve_and_one_sided_offsets():
    offsets = np.array(pumps.CURVE_OFFSETS)
    with pytest.raises(PumpError):
        pumps.fit_curve(offsets, -curve(offsets))
    with pytest.raises(PumpError):
        pumps.fit_curve([0.0, 20e-12, 60e-12], [0.0, 1e-15, 2e-15])
    with pytest.raises(PumpError):
        pumps.fit_curve(offsets, np.where(offsets > 0, np.nan, 0.0))


def test_curve_zero_uses_the_side_it_falls_on():
    assert pumps.curve_zero(0.32e-15, 30e-6, 32e-6) == pytest.approx(-10e-12)
    assert pumps.curve_zero(-0.3e-15, 30e-6, 32e-6) == pytest.approx(10e-12)


def test_next_offset_steps_with_the_given_slope_from_one_point():
    assert pumps.next_offset([(0.0, 0.15e-15)], 30e-6) == pytest.approx(-5e-12)


def test_next_offset_takes_the_secant_of_points_far_apart():
    # fast, mismatch sample 1: the probe's slope (23.3 uA, down side) against
    # the up side's 41.7 uA where the zero lies
    points = [(0.0, -3.33e-16), (18.13e-12, 4.225e-16)]
    slope = (4.225e-16 + 3.33e-16) / 18.13e-12
    assert pumps.next_offset(points, 23.3e-6) == pytest.approx(18.13e-12 - 4.225e-16 / slope)


def test_next_offset_keeps_the_given_slope_for_points_within_the_noise():
    # two points a fraction of a picosecond apart whose charges differ by less
    # than the tolerance's charge: a secant through them is mostly noise
    points = [(8.627e-12, -1.148e-18), (8.819e-12, 4.115e-18)]
    assert pumps.next_offset(points, 33e-6) == pytest.approx(8.819e-12 - 4.115e-18 / 33e-6)
    # a secant of the wrong sign is never taken
    points = [(8.0e-12, 2e-17), (9.0e-12, -2e-17)]
    assert pumps.next_offset(points, 33e-6) == pytest.approx(9.0e-12 + 2e-17 / 33e-6)


def test_search_converges_on_a_steep_up_side(monkeypatch):
    law = lambda offset: 42e-6 * max(offset, 0) + 23e-6 * min(offset, 0) - 5.4e-16
    calls = fake_runs(monkeypatch, law)
    offset, residual, _ = pumps.search_zero(types.SimpleNamespace(), 18e-12, 23.3e-6, "test")
    assert offset == pytest.approx(5.4e-16 / 42e-6, abs=pumps.SEARCH_TOLERANCE)
    assert len(calls) <= pumps.SEARCH_RUNS


def test_search_takes_its_first_secant_through_the_probe(monkeypatch):
    # the probe's zero-offset cycle and its down-side slope start the search
    # on the steeper up side; the secant through that cycle lands on the zero
    law = lambda offset: 42e-6 * max(offset, 0) + 23e-6 * min(offset, 0) - 3.33e-16
    start = 3.33e-16 / 23.3e-6
    calls = fake_runs(monkeypatch, law)
    offset, _, _ = pumps.search_zero(types.SimpleNamespace(), start, 23.3e-6, "test",
                                     known=[(0.0, law(0.0))])
    assert offset == pytest.approx(3.33e-16 / 42e-6, abs=pumps.SEARCH_TOLERANCE)
    assert len(calls) == 2
    calls.clear()
    pumps.search_zero(types.SimpleNamespace(), start, 23.3e-6, "test")
    assert len(calls) > 2


def test_search_holds_the_zero_through_the_deck_noise(monkeypatch):
    # zero at 8.7 ps, slope 33 uA, and 7e-18 C of noise from run to run
    noise = iter(np.random.default_rng(5).normal(0, 7e-18, 400))
    fake_runs(monkeypatch, lambda offset: 33e-6 * (offset - 8.7e-12) + next(noise))
    failures = 0
    for _ in range(12):
        try:
            offset, _, _ = pumps.search_zero(types.SimpleNamespace(), 9.0e-12, 33e-6, "test")
            assert offset == pytest.approx(8.7e-12, abs=0.7e-12)
        except PumpError:
            failures += 1
    assert failures == 0


def fake_runs(monkeypatch, law):
    calls = []

    def run(setup, offsets, name, temperature=None, vi=None, small_signal=False, vp=None, seeds=None):
        calls.append(offsets[-1])
        return {"charge_i": np.array([law(offset) for offset in offsets])}

    monkeypatch.setattr(pumps, "run_offsets", run)
    return calls


def test_search_finds_the_kinked_zero(monkeypatch):
    law = lambda offset: float(curve([offset], q0=0.5e-15)[0]) + 2e-18 * np.sin(offset * 1e12)
    calls = fake_runs(monkeypatch, law)
    offset, residual, _ = pumps.search_zero(types.SimpleNamespace(), 0.0, 25e-6, "test")
    assert offset == pytest.approx(-0.5e-15 / 32e-6, abs=pumps.SEARCH_TOLERANCE)
    assert abs(residual) <= pumps.SEARCH_TOLERANCE * 31e-6
    assert len(calls) <= pumps.SEARCH_RUNS
    with pytest.raises(PumpError):
        pumps.search_zero(types.SimpleNamespace(), 0.0, -25e-6, "test")


def test_search_gives_up_after_its_runs(monkeypatch):
    calls = fake_runs(monkeypatch, lambda offset: 1e-15 + 1e-30 * offset)
    with pytest.raises(PumpError):
        pumps.search_zero(types.SimpleNamespace(), 0.0, 30e-6, "test")
    assert len(calls) <= pumps.SEARCH_RUNS


def test_search_hands_its_seeds_to_every_run(monkeypatch):
    seen = []

    def run(setup, offsets, name, temperature=None, vi=None, small_signal=False, vp=None, seeds=None):
        seen.append((len(offsets), seeds))
        return {"charge_i": np.array([1e-18] * len(offsets))}

    monkeypatch.setattr(pumps, "run_offsets", run)
    pumps.search_zero(types.SimpleNamespace(), 0.0, 30e-6, "test", seeds={"ib": 0.8})
    assert seen == [(pumps.SEARCH_CYCLES, {"ib": 0.8})]


# DECK PIECES

OPERATING_POINT = """Title: op
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 14
No. Points: 1
Variables:
	0	v(vp)	voltage
	1	v(vi)	voltage
	2	v(ib)	voltage
	3	v(xcpp.sink_dn)	voltage
	4	v(xcpp.xmsink1.msky130_fd_pr__nfet_01v8#body)	voltage
	5	v(up)	voltage
	6	v(dn)	voltage
	7	v(ref)	voltage
	8	v(fb)	voltage
	9	v(vdd)	voltage
	10	v(xcpi.sink_dn)	voltage
	11	v(xcpp.source_up)	voltage
	12	v(xcpi.source_up)	voltage
	13	i(vsense_p)	current
Values:
 0	0.9
	0.905
	0.84
	0.41
	0.0
	0.0
	0.0
	0.0
	0.0
	1.8
	0.42
	1.22
	1.23
	1e-9
"""


def test_operating_point_keeps_nodes_and_node_sets_skip_the_controls(tmp_path):
    path = tmp_path / "probe_op.raw"
    path.write_text(OPERATING_POINT)
    seeds = pumps.operating_point(path)
    assert seeds["vp"] == 0.9 and seeds["xcpp.sink_dn"] == 0.41 and seeds["vdd"] == 1.8
    assert len(seeds) == 12 and not any("#" in node for node in seeds)
    lines = pumps.node_sets(seeds).splitlines()
    assert ".nodeset v(xcpp.sink_dn)=0.41" in lines and ".nodeset v(ib)=0.84" in lines
    assert len(lines) == 10 and not any(re.search(r"v\((vp|vi)\)", line) for line in lines)


def test_operating_point_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        pumps.operating_point(tmp_path / "missing.raw")
    path = tmp_path / "short.raw"
    path.write_text(OPERATING_POINT.replace("No. Variables: 14", "No. Variables: 3"))
    with pytest.raises(PumpError):
        pumps.operating_point(path)
    path.write_text(OPERATING_POINT.replace("0.41", "nan"))
    with pytest.raises(PumpError):
        pumps.operating_point(path)

def test_clock_edges_follow_the_offsets():
    text = pumps.clock("fb", [0.0, 20e-12, -20e-12], 1.8)
    values = [float(number) for number in re.search(r"pwl\(([^)]*)\)", text).group(1).split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    rising = []
    for index in range(len(times) - 1):
        if levels[index] < 0.9 <= levels[index + 1]:
            rising.append(np.interp(0.9, levels[index:index + 2], times[index:index + 2]))
    expected = pumps.FIRST + pumps.EDGE / 2 + np.arange(3) * pumps.period() + np.array([0, 20e-12, -20e-12])
    assert rising == pytest.approx(expected, abs=1e-15)


def test_pulse_width_of_one_trapezoid_and_refusal_of_two():
    time = np.linspace(0, 10e-9, 10001)
    wave = np.clip((time - 2e-9) / 20e-12, 0, 1) * np.clip((2.2e-9 - time) / 20e-12 + 1, 0, 1)
    assert pumps.pulse_width(time, 1.8 * wave, 0.9, 1e-9, 5e-9) == pytest.approx(200e-12, abs=1e-13)
    doubled = wave + np.roll(wave, 3000)
    with pytest.raises(PumpError):
        pumps.pulse_width(time, 1.8 * doubled, 0.9, 1e-9, 6e-9)


def test_admittance_reads_two_points_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 1e6 2.0e4 -1.0e3\n 1e7 1.0e4 -5.0e3\n")
    frequency, admittance = pumps.admittance(good)
    assert frequency == pytest.approx([1e6, 1e7])
    assert admittance[0] == pytest.approx(1 / complex(2e4, -1e3))
    bad = tmp_path / "bad.dat"
    bad.write_text(" 1e6 2.0e4\n")
    with pytest.raises(PumpError):
        pumps.admittance(bad)
    with pytest.raises(PumpError):
        pumps.admittance(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" 1e6 nan 3\n 1e7 x 4\n")
    with pytest.raises(PumpError):
        pumps.admittance(garbled)


# SETTLING WITH OFFSETS

def test_settling_without_offsets_is_the_linear_loop():
    from tomvara import linear
    time, error = pumps.settling(linear.FIRST_CUT, 0.0, 0.0, 300e-12, 2e6, 200)
    _, plain = linear.step_response(linear.FIRST_CUT, 300e-12, 2e6, 200)
    assert error == pytest.approx(plain, abs=1e-18)


def test_proportional_offset_acts_as_a_frequency_pull():
    from tomvara import linear
    loop = linear.FIRST_CUT
    charge = -10e-15
    pull = loop.kp * loop.r * charge / loop.period
    _, error = pumps.settling(loop, -5e-12, charge, 300e-12, 2e6, 300)
    _, plain = linear.step_response(loop, 305e-12, 2e6 + pull, 300)
    assert pull == pytest.approx(-1.25e6)
    assert error == pytest.approx(plain - 5e-12, abs=1e-18)

    _, unpulled = pumps.settling(loop, -5e-12, 0.0, 300e-12, 2e6, 300)
    _, opposite = pumps.settling(loop, -5e-12, -charge, 300e-12, 2e6, 300)
    assert opposite.min() < unpulled.min() - 10e-12 < error.min() - 20e-12


def test_settling_refuses_a_missing_offset():
    from tomvara import linear
    with pytest.raises(PumpError):
        pumps.settling(linear.FIRST_CUT, float("nan"), 0.0, 300e-12, 2e6, 10)


# CONTROL LOADS

TANK = """.subckt vco_tank vdd vss outp outn vp vi b0 b1 b2 b3 tail
xpair outp outn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.22
xvarip outp vi outp outp sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=32
+ ad=41.76 as=41.76 pd=306.6 ps=306.6
xvarpp outp vp outp outp sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=4.64 as=4.64 pd=34.32 ps=34.32
.ends vco_tank
"""


def test_varactor_loads_copy_the_tank_with_wells_at_vosc():
    lines = pumps.varactor_loads("* other cells\n" + TANK).splitlines()
    assert lines == ["xvarip_load vosc vi vosc vosc sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=32",
                     "+ ad=41.76 as=41.76 pd=306.6 ps=306.6",
                     "xvarpp_load vosc vp vosc vosc sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4",
                     "+ ad=4.64 as=4.64 pd=34.32 ps=34.32"]


def test_varactor_loads_need_the_tank_and_both_controls():
    with pytest.raises(PumpError):
        pumps.varactor_loads(".subckt cp vdd vss\n.ends cp\n")
    with pytest.raises(PumpError):
        pumps.varactor_loads(TANK.replace(" vp outp outp", " vi outp outp"))


def test_wire_estimates_read_the_top_level():
    text = "cw_ref ref vss 30f\ncw_fb fb vss 25f\ncw_vp vp vss 20f\ncw_vi vi vss 0.03p\n"
    assert pumps.wire_estimates(text) == pytest.approx(
        {"ref": 30e-15, "fb": 25e-15, "vp": 20e-15, "vi": 30e-15})
    with pytest.raises(PumpError):
        pumps.wire_estimates(text.replace("cw_fb fb vss 25f\n", ""))


def test_varactor_loads_of_one_control():
    lines = pumps.varactor_loads(TANK, ("vi",)).splitlines()
    assert lines == ["xvarip_load vosc vi vosc vosc sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=32",
                     "+ ad=41.76 as=41.76 pd=306.6 ps=306.6"]



def test_varactor_loads_copy_the_accumulation_pair_with_its_gate_at_abias():
    tank = TANK.replace(".ends vco_tank", "xvarap vi accp vi vi sky130_fd_pr__pfet_01v8 w=49.5 l=0.5 nf=11\n"
                        "xhold a0 b0 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1\n.ends vco_tank")
    lines = pumps.varactor_loads(tank).splitlines()
    assert lines[4:] == ["xvarap_load vi abias_load vi vi sky130_fd_pr__pfet_01v8 w=49.5 l=0.5 nf=11",
                         f"eabias_load abias_load 0 vosc 0 {5 / 7:.4f}"]

EXTRACTED_TANK = """.subckt vco_tank vdd vss outp outn vp vi b0 b1 b2 b3 tail
X7 outp vi outp outp sky130_fd_pr__pfet_01v8 ad=0.63 pd=4.78 as=47.265 ps=358.32001 w=4.5 l=0.5
X12 outp vp outp outp sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0 ps=0 w=4 l=0.5
X21 c2 b2 a2 vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
Cw114 outp vi 2.1155e-14
Cw122 vi vp 3.6212e-16
Cw124 vp vss 8.4837e-16
Cw27 a2 c2 1.76062e-14
.ends vco_tank
"""


def test_varactor_loads_of_an_extracted_tank_keep_its_wiring_on_the_controls():
    lines = pumps.varactor_loads(EXTRACTED_TANK).splitlines()
    assert lines == ["X7_load vosc vi vosc vosc sky130_fd_pr__pfet_01v8 ad=0.63 pd=4.78 as=47.265 ps=358.32001 "
                     "w=4.5 l=0.5",
                     "X12_load vosc vp vosc vosc sky130_fd_pr__pfet_01v8 ad=0.56 pd=4.28 as=0 ps=0 w=4 l=0.5",
                     "Cw114_load vosc vi 2.1155e-14", "Cw122_load vi vp 3.6212e-16",
                     "Cw124_load vp vosc 8.4837e-16"]
    assert pumps.varactor_loads(EXTRACTED_TANK, ("vi",)).splitlines()[1:] == [
        "Cw114_load vosc vi 2.1155e-14", "Cw122_load vi vosc 3.6212e-16"]


# REFERENCE OF THE DECK

def pump_deck(tmp_path, cycles):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(TANK)
    setup = types.SimpleNamespace(vdd=1.8, vosc=levels.VOSC, vi_centre=levels.VI_CENTRE, vp_rest=levels.VP_REST,
                                  netlist=netlist, preamble=lambda title, temperature=None: f"{title}\n")
    return pumps.transient_deck(setup, [0.0] * cycles, levels.VI_CENTRE, None, "run.dat")


def test_the_pump_deck_hangs_the_filters_and_the_wells_from_vosc(tmp_path):
    lines = pump_deck(tmp_path, 2).splitlines()
    assert f"vvosc vosc 0 {levels.VOSC}" in lines
    assert {"xlfp vosc vss vp lf_prop", "xlfi vosc vss vi preset lf_int",
            "xmon vdd vss vosc vi ib_mon vi_hi vi_lo vi_mon"} <= set(lines)
    assert "xvarip_load vosc vi vosc vosc sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=32" in lines


def test_a_run_stopped_by_a_timestep_too_small_is_made_again_on_the_sparse_solver(tmp_path, monkeypatch):
    class Stop(Exception):
        pass

    runs = []
    logs = {"curve": "Error: Timestep too small; time = 1.2e-08\n", "other": "Error: singular matrix\n"}

    def run(setup, name, deck, allow=()):
        runs.append(deck)
        if len(runs) == 1:
            (tmp_path / f"{name}.log").write_text(logs[name])
            raise spice.SimulationError(logs[name])
        raise Stop

    setup = types.SimpleNamespace(dir=tmp_path, vi_centre=levels.VI_CENTRE)
    monkeypatch.setattr(pumps, "transient_deck", lambda *args: "deck\n.option method=trap chgtol=1e-16 klu\n.end\n")
    monkeypatch.setattr(pumps.spice, "run", run)
    with pytest.raises(Stop):
        pumps.run_offsets(setup, [0.0], "curve")
    assert runs == ["deck\n.option method=trap chgtol=1e-16 klu\n.end\n",
                    "deck\n.option method=trap chgtol=1e-16\n.end\n"]

    # any other failure stops the run
    runs.clear()
    with pytest.raises(spice.SimulationError, match="singular matrix"):
        pumps.run_offsets(setup, [0.0], "other")
    assert len(runs) == 1


@pytest.mark.parametrize("reference", [128.125e6, 121.875e6])
def test_the_pump_deck_runs_at_the_operating_reference(tmp_path, monkeypatch, reference):
    monkeypatch.setattr(operating, "REFERENCE", reference)
    deck = pump_deck(tmp_path, 4)

    # reference edges and the transient's end
    values = [float(number) for number in re.search(r"^vref \S+ 0 pwl\(([^)]*)\)", deck, flags=re.M).group(1).split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    starts = times[:-1][(levels[:-1] == 0) & (levels[1:] > 0)]
    assert len(starts) == 4
    assert np.diff(starts) == pytest.approx(1 / reference, rel=1e-6)
    assert f"{pumps.FIRST + 1 / reference:.6e}" in deck
    stop = float(re.search(r"^tran 1p (\S+) ", deck, flags=re.M).group(1))
    assert stop == pytest.approx(pumps.FIRST + 4 / reference, rel=1e-6)


def test_the_pump_deck_follows_a_reference_set_after_import(tmp_path, monkeypatch):
    assert f"{pumps.FIRST + 1 / operating.REFERENCE:.6e}" in pump_deck(tmp_path, 2)
    monkeypatch.setattr(operating, "REFERENCE", 128.125e6)
    assert f"{pumps.FIRST + 7.804878e-9:.6e}" in pump_deck(tmp_path, 2)
