import pathlib
import sys

import numpy as np
import pytest

from tomvara import levels, model, operating
from tomvara.measure import MeasureError

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


class Setup:
    vdd = 1.8
    temp = 27.0
    corner = "tt"
    vosc = levels.VOSC
    vi_centre = levels.VI_CENTRE
    vp_rest = levels.VP_REST


CENTRE, REST = levels.VI_CENTRE, levels.VP_REST
PUMPS = {"ip_up_a": 320e-6, "ip_dn_a": 310e-6, "ii_up_a": 24e-6, "ii_dn_a": 24e-6,
         "q_p_offset_c": 1e-15, "q_i_offset_c": 0.0, "reset_s": 150e-12, "r_ohm": 20e3,
         "cp_f": 0.475e-12, "cint_f": 20.4e-12, "v_rest_v": REST - 0.001}
TRIPS = {"trip_high_v": CENTRE + 0.35, "release_high_v": CENTRE + 0.336,
         "trip_low_v": CENTRE - 0.35, "release_low_v": CENTRE - 0.336}
FIT = {"code": 8, "centres_hz": {str(code): 4.0e9 - 50e6 * (code - 8) for code in range(6, 10)},
       "vi_poly": [0.0, 0.0, 5e6, -1e7, 220e6, 4.0e9], "vp_poly": [2e6, 50e6, 0.0],
       "vi_span_v": operating.WINDOW, "vi_preset": CENTRE + 0.009, "divider_delay": 5.85e-10,
       "pumps": PUMPS, "monitor": TRIPS, "hold": {"leak_a": 1e-12, "vi_preset_v": CENTRE}}


def test_model_error_known_answer():
    settled = np.array([3.0, -4.0, 3.0, -4.0])
    assert loop.model_error_pct(settled, settled) == 0.0
    # rms of the settling run 3.536, of the difference 1
    assert loop.model_error_pct(settled, settled + 1.0) == pytest.approx(100 / np.sqrt(12.5))
    assert loop.model_error_pct(settled, 2 * settled) == pytest.approx(100.0)


@pytest.mark.parametrize("settled, predicted", [
    ([1.0, 2.0], [1.0]), ([0.0, 0.0], [1.0, 1.0]), ([1.0, np.nan], [1.0, 1.0]), ([], []),
])
def test_model_error_refuses_bad_traces(settled, predicted):
    with pytest.raises(MeasureError):
        loop.model_error_pct(settled, predicted)


@pytest.mark.parametrize("slope", [-0.5e-12, 0.25e-12])
def test_hold_drift_of_a_ramp(slope):
    errors = np.concatenate([np.full(100, 50e-12), 2e-12 + slope * np.arange(32)])
    assert loop.hold_drift(errors) == pytest.approx(31 * slope, rel=1e-9)


def test_hold_drift_ignores_a_flat_offset_and_refuses_short_traces():
    assert loop.hold_drift(np.full(40, -7e-12)) == pytest.approx(0.0, abs=1e-24)
    with pytest.raises(MeasureError):
        loop.hold_drift(np.zeros(10))


def test_comparison_parameters_keep_the_settling_oscillator():
    parameters = loop.comparison_parameters(Setup, FIT)
    tables = model.Tables(parameters)
    for vi, vp in ((CENTRE, REST - 0.001), (CENTRE + 0.3, REST - 0.001), (CENTRE - 0.35, REST + 0.02)):
        expected = np.polyval(FIT["vi_poly"], vi - CENTRE) + np.polyval(FIT["vp_poly"], vp - REST)
        assert tables.frequency(8, vi, vp, 27) == pytest.approx(expected, abs=0.2e6)
    assert parameters["27"]["ip_dn_a"] == 310e-6
    assert parameters["-40"] == parameters["125"] == parameters["27"]


def test_model_run_starts_as_the_settling_run():
    parameters = loop.comparison_parameters(Setup, FIT)
    errors = loop.model_run(Setup, FIT, parameters, 3)
    assert errors[0] == loop.PHASE_OFFSET
    assert errors[1] < errors[0]


def test_control_loads_follow_the_tank_and_the_top_level(tmp_path):
    cells = sorted((pathlib.Path(loop.__file__).parent.parent / "cells").glob("*.spice"))

    class Cells:
        netlist = tmp_path / "cells.spice"

    Cells.netlist.write_text("".join(path.read_text() + "\n" for path in cells))
    text = loop.control_loads(Cells)
    assert sum(line.split()[2] == "vi" for line in text.splitlines() if "_load " in line) >= 2
    assert sum(line.split()[2] == "vp" for line in text.splitlines() if "_load " in line) >= 2
    assert "cw_vp vp 0" in text and "cw_vi vi 0" in text


# WHOLE TRANSISTOR LOOP

import cycles  # noqa: E402
from tomvara import spice  # noqa: E402

PLACED = {"counted_s": 6.1e-8, "placed_error_hz": -2.28e6, "running_error_hz": -2.315e6, "vi_step_v": 0.0056,
          "vi_moved_v": 0.0095, "vi_capacitance_f": 4.3e-11}


def placement_log(values):
    return "Doing analysis\n" + "".join(f"{name} = {value:e}\n" for name, value in values.items()) + "done\n"


def test_echoed_placement_reads_every_figure():
    assert cycles.echoed(placement_log(PLACED)) == pytest.approx(PLACED, rel=1e-6)


@pytest.mark.parametrize("log", [
    placement_log({name: value for name, value in PLACED.items() if name != "counted_s"}),
    placement_log(PLACED) + "counted_s = 1e-8\n",
    placement_log({**PLACED, "vi_moved_v": float("nan")}),
    "",
])
def test_echoed_placement_refuses_a_missing_or_garbled_log(log):
    with pytest.raises(spice.SimulationError):
        cycles.echoed(log)


def square(time, period, first):
    return 1.8 * (((time - first) % period) < period / 2) * (time >= first)


def test_counted_edges_start_at_the_counted_one():
    time = np.arange(0, 200e-9, 1e-12)
    ref = square(time, cycles.PERIOD, 20.05e-9)
    edges = cycles.counted_edges(time, ref, 1.8, 52.1e-9)
    assert edges.size == cycles.CYCLES + 1
    assert edges[0] == pytest.approx(52.05e-9, abs=1e-12)
    assert np.diff(edges) == pytest.approx(np.full(cycles.CYCLES, cycles.PERIOD), abs=1e-12)


def test_counted_edges_refuse_a_short_run():
    time = np.arange(0, 120e-9, 1e-12)
    with pytest.raises(spice.SimulationError):
        cycles.counted_edges(time, square(time, cycles.PERIOD, 20.05e-9), 1.8, 52.1e-9)


def test_warm_frequency_reads_the_warm_up_alone():
    time = np.arange(0, 80e-9, 2e-12)
    warm = time <= cycles.WARM_UP
    # 3.998 GHz during the warm-up, 4.2 GHz after it
    phase = np.where(warm, 3.998e9 * time, 3.998e9 * cycles.WARM_UP + 4.2e9 * (time - cycles.WARM_UP))
    wave = 0.5 * np.sin(2 * np.pi * phase)
    assert cycles.warm_frequency(time, wave, -wave) == pytest.approx(3.998e9, rel=2e-4)


def test_warm_frequency_refuses_a_dead_tank():
    time = np.arange(0, 80e-9, 2e-12)
    with pytest.raises(MeasureError):
        cycles.warm_frequency(time, np.zeros_like(time), np.zeros_like(time))


def test_cycles_deck_kicks_the_tank_without_an_ic_on_it():
    class Deck:
        vdd = 1.8
        header = pathlib.Path("header.spice")
        netlist = pathlib.Path("cells.spice")

    text = cycles.deck(Deck, {"code": 8, "target_hz": 4e9, "ki_hz_per_v": 220e6}, 0.92, "cycles.dat")
    ics = [line for line in text.splitlines() if line.startswith(".ic")]
    assert ics and not any(node in line for line in ics for node in ("outp", "outn", "coilp", "coiln"))
    assert "ikick xtop.outn xtop.outp pulse(" in text
    assert ".ic v(xtop.vi)=0.920000" in text
    assert text.count("stop when time") == 4
