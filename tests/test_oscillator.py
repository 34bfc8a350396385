import numpy as np
import pytest

from tomvara import oscillator
from tomvara.measure import MeasureError

VDD = 1.8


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


def calibrated(monkeypatch, log, points):
    monkeypatch.setattr(oscillator.spice, "run", lambda setup, name, deck: log)
    monkeypatch.setattr(oscillator, "calibration_deck", lambda setup, code, temperature=None: "")
    return oscillator.source_settings(Setup, points, "test")


def test_sources_go_past_the_target_by_the_control_gain(monkeypatch):
    # vp moves 0.18 V for 0.2 V at its source (gain 0.9); vi follows exactly
    log = "calibration0 0.900 0.901\ncalibration1 1.080 1.101\n"
    ((code, vi, vp), (_, vi_low, vp_low)) = calibrated(monkeypatch, log, [(3, 1.2, 1.05), (3, 0.6, 0.75)])
    assert code == 3
    assert vp == pytest.approx(0.9 + 0.15 / 0.9, abs=1e-6)
    assert vp_low == pytest.approx(0.9 - 0.15 / 0.9, abs=1e-6)
    assert vi == pytest.approx(0.9 + 0.299, abs=1e-6)
    assert vi_low == pytest.approx(0.9 - 0.301, abs=1e-6)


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
    netlist = "cells.spice"

    @staticmethod
    def preamble(title, temperature=None):
        return f"{title}\n"


def test_the_tuning_deck_kicks_the_tank_without_an_initial_condition(monkeypatch):
    monkeypatch.setattr(oscillator, "circuit", lambda setup, code, vi, vp, supply=None: "")
    deck = oscillator.deck(Deck, [(3, 1.0, 0.9), (12, 0.8, 0.9)])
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
    assert oscillator.centre_tap(Supply, "vdd") == "vtank ct 0 1.71\n"
    regulated = oscillator.centre_tap(Supply, "regulated")
    assert "xldo vdd 0 en ib_ldo vref vosc ldo" in regulated and "vtank ct vosc 0" in regulated
    ideal = oscillator.centre_tap(Supply, "ideal")
    assert f"vvosc vosc 0 {oscillator.VOSC}" in ideal and "vtank ct vosc 0" in ideal
    with pytest.raises(ValueError):
        oscillator.centre_tap(Supply, "nokit")


def test_the_product_feeds_its_centre_tap_as_the_top_level_does():
    assert oscillator.top_supply() in oscillator.SUPPLIES
