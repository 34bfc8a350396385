import numpy as np
import pytest

from tomvara import levels, oscillator, spice
from tomvara.measure import MeasureError

VDD = 1.8
CENTRE, REST = levels.VI_CENTRE, levels.VP_REST


def tank(frequency, amplitude, stop=oscillator.STOP, step=oscillator.STEP):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time
    nodes = {name: np.full_like(time, VDD / 2) for name in oscillator.NODES}
    nodes["outp"] = VDD + amplitude / 2 * np.sin(phase)
    nodes["outn"] = VDD - amplitude / 2 * np.sin(phase)
    nodes["tail"] = np.full_like(time, 1.0)
    return time, nodes


def test_bits_follow_the_code():
    assert oscillator.bits(0) == [0, 0, 0, 0]
    assert oscillator.bits(1) == [1, 0, 0, 0]
    assert oscillator.bits(8) == [0, 0, 0, 1]
    assert oscillator.bits(13) == [1, 0, 1, 1]


@pytest.mark.parametrize("frequency", [3.6e9, 4.45e9])
def test_frequency_and_amplitude_of_a_known_tank(frequency):
    time, nodes = tank(frequency, 1.1)
    hertz, amplitude, stress = oscillator.analyse(time, nodes, VDD)
    assert hertz == pytest.approx(frequency, rel=2e-4)
    assert amplitude == pytest.approx(1.1, rel=0.01)
    # Widest across a varactor: the tank's peak against a control at mid-rail
    assert stress == pytest.approx(VDD + 0.55 - VDD / 2, rel=0.01)


def test_stress_takes_the_worst_device_in_either_order():
    time, nodes = tank(4e9, 0.6)
    nodes["vi"] = np.full_like(time, 0.2)
    first = oscillator.analyse(time, nodes, VDD)[2]
    nodes["vi"], nodes["vp"] = nodes["vp"], nodes["vi"]
    second = oscillator.analyse(time, nodes, VDD)[2]
    assert first == pytest.approx(VDD + 0.3 - 0.2, rel=0.01)
    assert second == pytest.approx(first)


def test_a_dead_tank_raises():
    time, nodes = tank(4e9, 0.05)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.analyse(time, nodes, VDD)


def test_a_garbled_waveform_raises():
    time, nodes = tank(4e9, 1.0)
    nodes["outp"][100] = np.nan
    with pytest.raises(MeasureError):
        oscillator.analyse(time, nodes, VDD)


def test_tail_current_is_the_settled_mean():
    time, nodes = tank(4e9, 1.0)
    nodes["tank_current"] = np.where(time < oscillator.SETTLE, 9e-3, 3.2e-3 + 1e-3 * np.sin(2 * np.pi * 8e9 * time))
    assert oscillator.tail_current(time, nodes) == pytest.approx(3.2e-3, rel=0.01)


def test_tail_current_takes_whole_cycles_only():
    # The centre tap's ripple is at twice the tank's frequency, and a plain mean over the window is 6 uA off
    time, nodes = tank(4.3e9, 1.0)
    nodes["tank_current"] = 3.2e-3 + 2e-3 * np.sin(2 * np.pi * 8.6e9 * time + 1.0)
    assert oscillator.tail_current(time, nodes) == pytest.approx(3.2e-3, abs=1e-6)


def test_tail_current_needs_a_whole_cycle():
    time, nodes = tank(4e9, 1.0)
    nodes["outp"] = np.full_like(time, VDD + 0.3)
    nodes["outn"] = np.full_like(time, VDD - 0.3)
    nodes["tank_current"] = np.full_like(time, 3e-3)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.tail_current(time, nodes)


def test_tail_current_refuses_a_garbled_wave():
    time, nodes = tank(4e9, 1.0)
    nodes["tank_current"] = np.full_like(time, 3e-3)
    nodes["tank_current"][-5] = np.nan
    with pytest.raises(oscillator.OscillatorError):
        oscillator.tail_current(time, nodes)


TOP = """* OSCILLATOR
rspinep coilp outp 0.10
rspinen coiln outn 120m

* WIRE ESTIMATES
cw_outp outp vss 12f
cw_outn outn vss 8f
cw_vp vp vss 20f
cw_vi vi vss 0.03p
"""

DRAWN = TOP.replace("cw_outp outp vss 12f\n", "").replace("cw_outn outn vss 8f\n", "")


def test_wire_estimates_are_read_from_the_top_level(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP)
    wires = oscillator.wire_estimates(path)
    assert wires["outp"] == pytest.approx(12e-15)
    assert wires["outn"] == pytest.approx(8e-15)
    assert wires["vi"] == pytest.approx(30e-15)


def test_a_drawn_tank_has_no_wire_estimates(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(DRAWN)
    wires = oscillator.wire_estimates(path)
    assert sorted(wires) == ["vi", "vp"]
    assert wires["vp"] == pytest.approx(20e-15)


def test_spine_resistance_is_read_from_the_top_level(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(TOP)
    assert oscillator.spine_resistance(path) == pytest.approx({"p": 0.10, "n": 0.12})


@pytest.mark.parametrize("reader, text", [
    ("wire_estimates", TOP.replace("cw_outn outn vss 8f\n", "")),
    ("wire_estimates", TOP + "cw_outn outn vss 9f\n"),
    ("wire_estimates", TOP.replace("12f", "twelve")),
    ("wire_estimates", DRAWN.replace("cw_vi vi vss 0.03p\n", "")),
    ("spine_resistance", TOP.replace("rspinen coiln outn 120m\n", "")),
    ("spine_resistance", TOP + "rspinep coilp outp 0.2\n"),
    ("spine_resistance", TOP.replace("coilp outp", "coilp outn")),
    ("spine_resistance", TOP.replace("120m", "0"))])
def test_a_missing_or_wrong_top_level_line_raises(tmp_path, reader, text):
    path = tmp_path / "top.spice"
    path.write_text(text)
    with pytest.raises(oscillator.OscillatorError):
        getattr(oscillator, reader)(path)


SCHEMATIC_TANK = """.subckt vco_tank vdd vss outp outn vp vi b0 b1 b2 b3 tail
xpairp outp outn tail vss sky130_fd_pr__nfet_01v8 w=295 l=0.22 nf=59
xcap0p0 outp a0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends vco_tank
"""

EXTRACTED_TANK = """.subckt coil vdd vss outp outn ct
cp outp vss 10f
.ends coil
.subckt vco_tank vdd vss outp outn vp vi b0 b1 b2 b3 tail
X0 outp outn tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.22
C0 outp vss 31.2f
.ends
"""


def test_an_extracted_tank_is_told_by_its_capacitors():
    assert not oscillator.tank_is_extracted(SCHEMATIC_TANK + EXTRACTED_TANK.split(".subckt vco_tank")[0])
    assert oscillator.tank_is_extracted(EXTRACTED_TANK)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.tank_is_extracted(".subckt coil vdd vss outp outn ct\n.ends coil\n")


@pytest.mark.parametrize("top, tank, wired", [(TOP, SCHEMATIC_TANK, True), (DRAWN, EXTRACTED_TANK, False)])
def test_tank_wiring_follows_the_tank_in_use(tmp_path, top, tank, wired):
    (tmp_path / "top.spice").write_text(top)
    (tmp_path / "cells.spice").write_text(tank)
    setup = type("Drawn", (), {"netlist": tmp_path / "cells.spice"})
    assert ("outp" in oscillator.tank_wiring(setup, tmp_path / "top.spice")) == wired


@pytest.mark.parametrize("top, tank", [(TOP, EXTRACTED_TANK), (DRAWN, SCHEMATIC_TANK)])
def test_tank_wiring_counted_twice_or_not_at_all_raises(tmp_path, top, tank):
    (tmp_path / "top.spice").write_text(top)
    (tmp_path / "cells.spice").write_text(tank)
    setup = type("Drawn", (), {"netlist": tmp_path / "cells.spice"})
    with pytest.raises(oscillator.OscillatorError):
        oscillator.tank_wiring(setup, tmp_path / "top.spice")


class Setup:
    vdd = 1.8
    vosc = levels.VOSC
    vi_centre = levels.VI_CENTRE
    vp_rest = levels.VP_REST


def calibrated(monkeypatch, log, points, runs=None, anchors=None):
    runs = [] if runs is None else runs
    anchors = [] if anchors is None else anchors

    def anchored(setup, code, name, temperature=None, extra="", supply=None):
        anchors.append((code, name))
        return lambda text: text + "* anchored\n"

    monkeypatch.setattr(oscillator.spice, "run", lambda setup, name, deck: runs.append((name, deck)) or log)
    monkeypatch.setattr(oscillator, "calibration_deck", lambda setup, code, temperature=None: "")
    monkeypatch.setattr(oscillator, "anchored", anchored)
    return oscillator.source_settings(Setup, points, "test")


def test_sources_go_past_the_target_by_the_control_gain(monkeypatch):
    # vp moves 0.18 V for 0.2 V at its source (gain 0.9); vi follows exactly
    log = (f"calibration0 {REST:.5f} {CENTRE + 0.001:.5f}\n"
           f"calibration1 {REST + 0.18:.5f} {CENTRE + 0.201:.5f}\n")
    runs, anchors = [], []
    points = [(3, CENTRE + 0.3, REST + 0.15), (3, CENTRE - 0.3, REST - 0.15)]
    ((code, vi, vp), (_, vi_low, vp_low)) = calibrated(monkeypatch, log, points, runs, anchors)
    assert code == 3
    assert vp == pytest.approx(REST + 0.15 / 0.9, abs=1e-6)
    assert vp_low == pytest.approx(REST - 0.15 / 0.9, abs=1e-6)
    assert vi == pytest.approx(CENTRE + 0.299, abs=1e-6)
    assert vi_low == pytest.approx(CENTRE - 0.301, abs=1e-6)
    # the calibration starts from the first code's rest point
    assert anchors == [(3, "test_anchor")]
    assert runs == [("test_calibration", "* anchored\n")]


@pytest.mark.parametrize("log", ["calibration0 0.9 0.9\n",
                                 "calibration0 0.9 0.9\ncalibration1 0.9 1.1\n",
                                 "calibration0 0.9 0.9\ncalibration1 nan 1.1\n"])
def test_a_missing_or_dead_calibration_raises(monkeypatch, log):
    with pytest.raises(oscillator.OscillatorError):
        calibrated(monkeypatch, log, [(3, 1.2, 1.05)])


def test_startup_time_of_a_growing_tank():
    time = np.arange(0, 9e-9, oscillator.STEP)
    envelope = 1.0 - np.exp(-time / 1e-9)
    nodes = {"outp": VDD + 0.5 * envelope * np.sin(2 * np.pi * 4e9 * time),
             "outn": VDD - 0.5 * envelope * np.sin(2 * np.pi * 4e9 * time)}
    # 90 % of the envelope at 2.30 ns, less one half-cycle at most
    assert oscillator.startup_time(time, nodes, settle=4e-9) == pytest.approx(2.30e-9 - 0.0625e-9, abs=0.07e-9)
    assert oscillator.startup_time(time, nodes, fraction=0.5, settle=4e-9) == pytest.approx(0.693e-9, abs=0.07e-9)


class Deck:
    vdd = 1.8
    vosc = levels.VOSC
    vi_centre = levels.VI_CENTRE
    vp_rest = levels.VP_REST
    netlist = "cells.spice"

    @staticmethod
    def preamble(title, temperature=None):
        return f"{title}\n"


def test_the_tuning_deck_kicks_the_tank_without_an_initial_condition(monkeypatch):
    monkeypatch.setattr(oscillator, "circuit", lambda setup, code, vi, vp, supply=None: "")
    deck = oscillator.deck(Deck, [(3, CENTRE + 0.1, REST), (12, CENTRE - 0.1, REST)])
    assert ".ic" not in deck
    kick = element(deck, "ikick")
    assert kick[1:3] == ["outn", "outp"]
    # the pulse carries the kick's charge, rise and fall counted half each
    current = float(kick[4])
    assert current * (oscillator.KICK_WIDTH + 10e-12) == pytest.approx(oscillator.KICK_CHARGE, rel=1e-3)
    control = deck.split(".control", 1)[1]
    assert control.index("op") < control.index("alter @ikick") < control.index("tran")
    assert control.count("tran ") == 2
    assert "alter vvi dc = $&source" in control and "alter vvp dc = $&source" in control
    # each source moves from its control's rest level
    assert f"let source = {CENTRE:.4f} + ({CENTRE + 0.1:.5f} - $vi_level0) / $vi_gain" in control
    assert f"let source = {REST:.4f} + ({REST:.5f} - $vp_level0) / $vp_gain" in control
    assert f"alter vvi dc = {CENTRE:.4f}" in control and f"alter vvp dc = {REST:.4f}" in control


def test_calibration_levels_give_rest_and_gain():
    (vp_rest, vp_gain), (vi_rest, vi_gain) = oscillator.calibration_levels(
        "calibration0 0.900004 0.9\ncalibration1 1.08 1.1\nkick_current 0.0277\n", "test")
    assert (vp_rest, vi_rest) == (0.900004, 0.9)
    assert vp_gain == pytest.approx(0.9, abs=1e-4)
    assert vi_gain == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("log", ["", "calibration1 1.08 1.1\n", "calibration0 0.9 0.9\ncalibration1 0.7 1.1\n"])
def test_calibration_levels_refuse_a_missing_or_reversed_run(log):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.calibration_levels(log, "test")


def test_startup_time_refuses_a_tank_that_only_decays():
    time, nodes = tank(4e9, 1.0)
    nodes["outp"] = VDD + 0.5 * np.exp(-time / 2e-9) * np.sin(2 * np.pi * 4e9 * time)
    nodes["outn"] = 2 * VDD - nodes["outp"]
    with pytest.raises(oscillator.OscillatorError):
        oscillator.startup_time(time, nodes)


def write_spectrum(path, frequency, density):
    path.write_text("".join(f"{f:.6e} {d:.6e}\n" for f, d in zip(frequency, density)))


def test_noise_is_interpolated_on_log_axes(tmp_path):
    frequency = np.logspace(3, 8, 21)
    write_spectrum(tmp_path / "n.dat", frequency, 1e-9 * np.sqrt(1e6 / frequency) + 0 * frequency)
    values = oscillator.noise_at(tmp_path / "n.dat", [1e4, 3e6])
    assert values[0] == pytest.approx(10e-9, rel=1e-3)
    assert values[1] == pytest.approx(1e-9 / np.sqrt(3), rel=1e-3)


@pytest.mark.parametrize("frequencies", [[1e2], [1e9]])
def test_noise_outside_the_run_raises(tmp_path, frequencies):
    frequency = np.logspace(3, 8, 21)
    write_spectrum(tmp_path / "n.dat", frequency, np.full_like(frequency, 1e-9))
    with pytest.raises(oscillator.OscillatorError):
        oscillator.noise_at(tmp_path / "n.dat", frequencies)


def test_a_missing_or_garbled_spectrum_raises(tmp_path):
    with pytest.raises(oscillator.spice.SimulationError):
        oscillator.noise_at(tmp_path / "none.dat", [1e4])
    (tmp_path / "bad.dat").write_text("1e3 nan\n1e4 1e-9\n")
    with pytest.raises(oscillator.spice.SimulationError):
        oscillator.noise_at(tmp_path / "bad.dat", [1e3])


def test_settling_is_read_from_the_enable():
    time = np.linspace(0, 3e-6, 3001)
    current = np.where(time < 0.1e-6, 0.0, 3.4e-3 * (1 - np.exp(-(time - 0.1e-6) / 0.3e-6)))
    # 1 % of the final value after ln(100) time constants
    assert oscillator.settled_after(time, current, 0.1e-6) == pytest.approx(0.3e-6 * np.log(100), rel=0.02)


def test_settling_refuses_a_dead_or_unsettled_tail():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.settled_after(time, np.zeros_like(time), 0.1e-6)
    ramp = np.where(time < 0.1e-6, 0.0, 3.4e-3 * (1 - np.exp(-(time - 0.1e-6) / 3e-6)))
    with pytest.raises(oscillator.OscillatorError):
        oscillator.settled_after(time, ramp, 0.1e-6)


class Bench:
    vdd = 1.8
    vosc = levels.VOSC
    vi_centre = levels.VI_CENTRE
    vp_rest = levels.VP_REST

    @staticmethod
    def preamble(title, temperature=None):
        return f"{title}\n"


def drawn(monkeypatch):
    monkeypatch.setattr(oscillator, "tank_wiring", lambda setup: {"vp": 20e-15, "vi": 30e-15})
    monkeypatch.setattr(oscillator, "spine_resistance", lambda: {"p": 0.1, "n": 0.12})


def element(deck, name):
    found = [line.split() for line in deck.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_the_spine_sits_between_the_coil_and_the_tank(monkeypatch):
    drawn(monkeypatch)
    deck = oscillator.circuit(Bench, 5, 0.9, 0.9)
    assert element(deck, "xcoil")[3:5] == ["coilp", "coiln"]
    assert element(deck, "rspinep") == ["rspinep", "coilp", "outp", "0.1"]
    assert element(deck, "rspinen") == ["rspinen", "coiln", "outn", "0.12"]
    assert element(deck, "xtank")[3:5] == ["outp", "outn"]
    assert element(deck, "xdiv")[3:5] == ["coilp", "coiln"]
    assert "cwireoutp" not in deck


def test_the_tank_its_bank_drivers_and_the_filters_hang_from_vosc(monkeypatch):
    drawn(monkeypatch)
    deck = oscillator.circuit(Bench, 5, CENTRE, REST)
    assert element(deck, "xbank") == ["xbank", "vosc", "0", "b0", "b1", "b2", "b3", "g0", "g1", "g2", "g3",
                                      "bank_drv"]
    assert element(deck, "xtank") == ["xtank", "vosc", "0", "outp", "outn", "vp", "vi", "g0", "g1", "g2", "g3",
                                      "tail", "vco_tank"]
    assert element(deck, "xlfp")[1:3] == ["vosc", "0"] and element(deck, "xlfi")[1:3] == ["vosc", "0"]
    assert element(deck, "xcoil")[5] == "ct" and element(deck, "vtank")[1:3] == ["ct", "vosc"]
    # ideal, noiseless bench resistors, and both controls start at their bench levels
    assert element(deck, "rri") == ["rri", "vidrive", "vi", "350", "noisy=0"]
    assert element(deck, "rrp") == ["rrp", "vpdrive", "vp", "350", "noisy=0"]
    assert f".nodeset v(vi)={CENTRE:.4f} v(vp)={REST:.4f}" in deck.splitlines()
    assert [f"g{k}" for k in range(4)] == [node for node in oscillator.NODES if node.startswith("g")]


def test_the_anchor_sets_every_node_of_the_rest_point(monkeypatch, tmp_path):
    class Folder(Bench):
        dir = tmp_path

    drawn(monkeypatch)
    runs, read = [], []
    monkeypatch.setattr(oscillator.spice, "run", lambda setup, name, deck: runs.append((name, deck)) or "")
    monkeypatch.setattr(oscillator.spice, "first_point", lambda path: read.append(path) or
                        {"v(vi)": 0.6, "v(xtank.mid)": 0.71, "v(xtank.a0#body)": 1.2})
    anchor = oscillator.anchored(Folder, 5, "rest", extra="* extra\n", supply="regulated")
    (name, rest), = runs
    assert read == [tmp_path / "rest_op.raw"]
    assert name == "rest"
    assert element(rest, "vvi")[3] == f"{CENTRE:.4f}" and element(rest, "vvp")[3] == f"{REST:.4f}"
    assert "* extra\n" in rest and "xldo vdd 0 en ib_ldo vref vosc ldo" in rest
    assert "tran " not in rest and rest.rstrip().endswith(".end")
    text = anchor("title\nr1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n")
    assert text == ("title\nr1 a 0 1\n.nodeset v(vi)=0.6\n.nodeset v(xtank.mid)=0.71\n"
                    ".control\ntran 1p 1n\n.endc\n.end\n")


# A point's waves with every node at one level
def flat_point(level):
    time = np.arange(3) * oscillator.STEP
    return time, dict({node: np.full(3, level) for node in oscillator.NODES}, tank_current=np.full(3, 3e-3))


def rerun(monkeypatch, levels_by_file):
    runs = []
    log = (f"calibration0 {REST:.5f} {CENTRE:.5f}\ncalibration1 {REST + 0.18:.5f} {CENTRE + 0.2:.5f}\n"
           "kick_current 2.50000e-02\n")
    monkeypatch.setattr(oscillator, "circuit", lambda setup, code, vi, vp, supply=None: "")
    monkeypatch.setattr(oscillator, "anchored", lambda setup, code, name, temperature=None, extra="", supply=None:
                        (lambda text: text))
    monkeypatch.setattr(oscillator.spice, "run", lambda setup, name, deck: runs.append((name, deck)) or log)
    monkeypatch.setattr(oscillator, "read_point", lambda setup, data: flat_point(levels_by_file[data]))
    return runs


def test_a_point_outside_the_rails_is_run_again_alone(monkeypatch):
    # the second point starts at 79 V, as vp did on a root of the kit's poly model
    runs = rerun(monkeypatch, {"tune_point0.dat": 0.5, "tune_point1.dat": 79.0, "tune_again1_point0.dat": 0.6})
    waves = oscillator.simulate(Deck, [(3, CENTRE, REST), (12, CENTRE + 0.1, REST + 0.09)], "tune")
    assert [name for name, _ in runs] == ["tune", "tune_again1"]
    assert waves[0][1]["vp"][0] == 0.5 and waves[1][1]["vp"][0] == 0.6
    again = runs[1][1]
    # its sources as the calibration set them, and the calibrated kick
    assert f"alter vvi dc = {CENTRE + 0.1:.5f}\nalter vvp dc = {REST + 0.1:.5f}\n" in again
    assert "ikick outn outp pulse(0 2.50000e-02 " in again
    assert "wrdata tune_again1_point0.dat " in again and "$vi_gain" not in again


def test_a_point_still_outside_the_rails_raises(monkeypatch):
    rerun(monkeypatch, {"tune_point0.dat": -7500.0, "tune_again0_point0.dat": -7500.0})
    with pytest.raises(oscillator.OscillatorError, match="tune_again0"):
        oscillator.simulate(Deck, [(3, CENTRE, REST)], "tune")


def test_rails_and_kick_current_are_read_as_the_runner_reads_them():
    _, nodes = flat_point(0.5)
    assert oscillator.inside_rails(nodes, 1.8)
    nodes["xtank.mid"] = np.array([1.8 + oscillator.spice.ABOVE_SUPPLY + 0.01, 0.5, 0.5])
    assert not oscillator.inside_rails(nodes, 1.8)
    nodes["xtank.mid"] = np.array([-oscillator.spice.BELOW_GROUND - 0.01, 0.5, 0.5])
    assert not oscillator.inside_rails(nodes, 1.8)
    assert oscillator.kick_value("x\nkick_current 2.5e-02\n", "test") == 2.5e-2
    for log in ("", "kick_current 1\nkick_current 2\n"):
        with pytest.raises(oscillator.OscillatorError):
            oscillator.kick_value(log, "test")


def test_the_conductance_sources_see_the_spine(monkeypatch):
    drawn(monkeypatch)
    deck = oscillator.conductance_deck(Bench)
    for tag in ("on", "off"):
        assert element(deck, f"vp{tag}")[1] == f"coilp{tag}"
        assert element(deck, f"vn{tag}")[1] == f"coiln{tag}"
        assert element(deck, f"rspinep{tag}")[1:3] == [f"coilp{tag}", f"outp{tag}"]
        assert element(deck, f"rspinen{tag}")[1:3] == [f"coiln{tag}", f"outn{tag}"]
        assert element(deck, f"xtank{tag}")[3:5] == [f"outp{tag}", f"outn{tag}"]
        assert element(deck, f"xdiv{tag}")[3:5] == [f"coilp{tag}", f"coiln{tag}"]
        # the tank's references and the sources' bias on vosc
        assert element(deck, f"xtank{tag}")[1] == "vosc"
        assert element(deck, f"vp{tag}")[3:5] == ["dc", f"{oscillator.VOSC}"]
    assert element(deck, "xbank")[1:3] == ["vosc", "0"]
    assert element(deck, "xcoil")[5] == "vosc"


# CENTRE TAP FEED

def test_the_top_level_feeds_the_centre_tap_from_vdd_or_vosc(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("xcoil vdd vss coilp coiln vdd coil\n")
    assert oscillator.top_supply(top) == "vdd"
    top.write_text("xcoil vdd vss coilp coiln vosc coil\n")
    assert oscillator.top_supply(top) == "regulated"


@pytest.mark.parametrize("text", ["xcoil vdd vss coilp coiln vref coil\n", "",
                                  "xcoil vdd vss coilp coiln vdd coil\nxcoil vdd vss coilp coiln vdd coil\n"])
def test_an_unknown_or_missing_centre_tap_raises(tmp_path, text):
    top = tmp_path / "top.spice"
    top.write_text(text)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.top_supply(top)


class Supply:
    vdd = 1.71


def test_each_feed_senses_the_tail_current_in_vtank():
    # vtank's positive node is the centre tap, so -i(vtank) is the tank's current in every feed
    assert oscillator.centre_tap(Supply, "vdd") == "vvosc vosc 0 1.71\nvtank ct vosc 0\n"
    regulated = oscillator.centre_tap(Supply, "regulated")
    assert "xldo vdd 0 en ib_ldo vref vosc ldo" in regulated and "vtank ct vosc 0" in regulated
    ideal = oscillator.centre_tap(Supply, "ideal")
    assert f"vvosc vosc 0 {oscillator.VOSC}" in ideal and "vtank ct vosc 0" in ideal
    with pytest.raises(ValueError):
        oscillator.centre_tap(Supply, "nokit")


def test_a_bench_holds_vosc_at_the_set_point_or_at_a_given_level():
    assert oscillator.VOSC == levels.VOSC
    assert oscillator.centre_tap(Supply) == oscillator.centre_tap(Supply, oscillator.BENCH_SUPPLY)
    assert oscillator.BENCH_SUPPLY == "ideal"
    assert oscillator.centre_tap(Supply, 1.44) == "vvosc vosc 0 1.44000\nvtank ct vosc 0\n"


def test_the_product_feeds_its_centre_tap_as_the_top_level_does():
    assert oscillator.top_supply() in oscillator.SUPPLIES


# BAND OVER TEMPERATURE

def bank_edges(top=4.25e9, step=22e6, width=150e6, codes=range(16), carry=0.0):
    """Window edges of a bank falling STEP a code, WIDTH wide, with CARRY more at the 7 to 8 step."""
    edges = {}
    for code in codes:
        high = top - step * code - (carry if code >= 8 else 0.0)
        edges[(code, "low")], edges[(code, "high")] = high - width, high
    return edges


def test_the_band_runs_from_code_15_low_to_code_0_high():
    bottom, top, overlap = oscillator.band(bank_edges())
    assert bottom == pytest.approx(4.25e9 - 15 * 22e6 - 150e6)
    assert top == pytest.approx(4.25e9)
    assert overlap == pytest.approx(150e6 - 22e6)


def test_the_overlap_is_the_least_over_neighbouring_codes():
    # the bank's largest step, from code 7 to 8, leaves the least overlap
    assert oscillator.band(bank_edges(carry=30e6))[2] == pytest.approx(150e6 - 52e6)


def test_the_band_ends_alone_give_no_overlap():
    edges = bank_edges()
    ends = {key: edges[key] for key in (oscillator.BOTTOM, oscillator.TOP)}
    assert oscillator.band(ends) == pytest.approx((edges[(15, "low")], edges[(0, "high")], None))
    # a pair of neighbouring codes gives its own overlap
    ends.update({(7, "low"): edges[(7, "low")], (8, "high"): edges[(8, "high")]})
    assert oscillator.band(ends)[2] == pytest.approx(150e6 - 22e6)


@pytest.mark.parametrize("missing", [(15, "low"), (0, "high")])
def test_the_band_without_an_end_raises(missing):
    edges = bank_edges()
    del edges[missing]
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band(edges)


def test_a_code_whose_frequency_falls_with_vi_raises():
    edges = bank_edges()
    edges[(4, "low")], edges[(4, "high")] = edges[(4, "high")], edges[(4, "low")]
    with pytest.raises(oscillator.OscillatorError, match="code 4"):
        oscillator.band(edges)


def test_a_garbled_or_unknown_edge_raises():
    edges = bank_edges()
    edges[(3, "low")] = np.nan
    with pytest.raises(oscillator.OscillatorError):
        oscillator.band(edges)
    with pytest.raises(ValueError):
        oscillator.band({**bank_edges(), (8, "centre"): 4e9})


def test_the_band_over_temperatures_is_the_worst_of_each_figure():
    bands = {27: (3.75e9, 4.25e9, 121e6), -40: (3.80e9, 4.30e9, 95e6), 125: (3.70e9, 4.15e9, 130e6)}
    # the bottom must be under 3.9 GHz and the top over 4.1 GHz at every temperature
    assert oscillator.worst_band(bands) == (3.80e9, 4.15e9, 95e6)


def test_a_temperature_without_an_overlap_adds_none():
    bands = {27: (3.75e9, 4.25e9, 121e6), -40: (3.80e9, 4.30e9, None), 125: (3.70e9, 4.15e9, None)}
    assert oscillator.worst_band(bands) == (3.80e9, 4.15e9, 121e6)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.worst_band({27: (3.75e9, 4.25e9, None)})
    with pytest.raises(ValueError):
        oscillator.worst_band({})


def vco_bench():
    return spice.bench_module("vco")


def test_the_ends_run_the_bands_edges_and_the_carry():
    bench = vco_bench()
    points = bench.end_points(CENTRE, REST)
    assert points == [(15, CENTRE - bench.WINDOW, REST), (0, CENTRE + bench.WINDOW, REST),
                      (7, CENTRE - bench.WINDOW, REST), (8, CENTRE + bench.WINDOW, REST)]
    # the ends' points read back as the edges they were run for
    results = np.array([[3.7e9], [4.2e9], [3.9e9], [4.0e9]])
    edges = bench.window_edges(points, results, CENTRE)
    assert set(edges) == set(bench.END_EDGES)
    assert oscillator.band(edges) == pytest.approx((3.7e9, 4.2e9, 0.1e9))


def test_the_window_centre_is_no_edge():
    bench = vco_bench()
    points = [(8, CENTRE - bench.WINDOW, REST), (8, CENTRE, REST), (8, CENTRE + bench.WINDOW, REST)]
    edges = bench.window_edges(points, np.array([[3.9e9], [3.95e9], [4.0e9]]), CENTRE)
    assert edges == {(8, "low"): 3.9e9, (8, "high"): 4.0e9}


def test_the_bench_judges_the_band_at_both_ends_of_the_range():
    assert sorted(vco_bench().ENDS.values()) == [-40, 125]
