import sys
import pathlib

import numpy as np
import pytest

from tomvara import levels, operating

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402


class Supply:
    vdd = 1.8
    vosc = levels.VOSC
    vi_centre = levels.VI_CENTRE
    vp_rest = levels.VP_REST


FIT = {"code": 7, "vi_poly": [0.0, 0.0, 200e6, 4.0e9]}


@pytest.mark.parametrize("offset", [-2e6, 3e6])
def test_vi_for_inverts_the_fit(offset):
    vi = operating.vi_for(FIT, Supply, 4.0e9 + offset)
    assert vi == pytest.approx(Supply.vi_centre + offset / 200e6, abs=2e-4)


def test_vi_for_refuses_a_frequency_outside_the_span():
    with pytest.raises(ValueError):
        operating.vi_for(FIT, Supply, 4.0e9 + 150e6)


def test_polynomial_text_matches_polyval():
    coefficients = [-2.2e8, -5.4e7, 2.2e8, 4.0e9]
    text = loop.polynomial(coefficients, "x")
    for x in (-0.3, 0.0, 0.17):
        assert eval(text, {"x": x}) == pytest.approx(np.polyval(coefficients, x), rel=1e-9)


def test_settling_deck_deviation_has_the_right_sign(tmp_path):
    class Setup(Supply):
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

    fit = {"vi_poly": [0.0, 0.0, 200e6, 4.0e9], "vp_poly": [0.0, 50e6, 0.0], "vi_preset": Supply.vi_centre + 0.01,
           "divider_delay": 5e-10}
    deck = loop.settling_deck(Setup, fit, cycles=4)
    line = next(text for text in deck.splitlines() if text.startswith("bphase"))
    expression = line.split("i =", 1)[1].replace("v(vi)", "vi").replace("v(vp)", "vp")
    centre, rest = Supply.vi_centre, Supply.vp_rest
    assert eval(expression, {"vi": centre + 0.1, "vp": rest}) == pytest.approx(20e6, rel=1e-9)
    assert eval(expression, {"vi": centre, "vp": rest - 0.1}) == pytest.approx(-5e6, rel=1e-9)


def test_settling_deck_hangs_the_filters_from_vosc(tmp_path):
    class Setup(Supply):
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"

    fit = {"vi_poly": [0.0, 0.0, 200e6, 4.0e9], "vp_poly": [0.0, 50e6, 0.0], "vi_preset": Supply.vi_centre,
           "divider_delay": 5e-10}
    lines = loop.settling_deck(Setup, fit, cycles=4).splitlines()
    assert f"vvosc vosc 0 {levels.VOSC}" in lines
    assert {"xlfp vosc vss vp lf_prop", "xlfi vosc vss vi preset lf_int",
            "xmon vdd vss vosc vi ib_mon vi_hi vi_lo vi_mon"} <= set(lines)


@pytest.mark.parametrize("vdd", [1.8, 1.71, 1.89])
def test_fit_span_holds_at_every_supply(vdd):
    # vi's window is on vosc
    class Corner:
        pass
    Corner.vdd = vdd
    assert operating.window(Corner) == pytest.approx(0.4)


def test_vi_for_keeps_to_the_fitted_span():
    narrow = dict(FIT, vi_span_v=0.2)
    assert operating.vi_for(narrow, Supply, 4.0e9 + 30e6) == pytest.approx(Supply.vi_centre + 0.15, abs=2e-4)
    with pytest.raises(ValueError):
        operating.vi_for(narrow, Supply, 4.0e9 + 50e6)


# CODE NEAREST THE TARGET

BANK = 4.3e9 - 30e6 * np.arange(16) - 0.4e6 * np.arange(16)**2


def fake_measure(runs):
    def measure(setup, points, name="oscillator", temperature=None):
        assert all((vi, vp) == (setup.vi_centre, setup.vp_rest) for _, vi, vp in points)
        runs.append([code for code, _, _ in points])
        return np.array([BANK[code] for code, _, _ in points])
    return measure


@pytest.mark.parametrize("target", [4.31e9, 4.0e9, 3.97e9, 3.8e9, 3.5e9])
def test_nearest_code_matches_a_full_sweep(monkeypatch, target):
    runs = []
    monkeypatch.setattr(operating.oscillator, "measure", fake_measure(runs))
    code, centres = operating.nearest_code(Supply, target)
    assert code == int(np.argmin(np.abs(BANK - target)))
    assert all(centres[c] == BANK[c] for c in centres)
    assert sum(len(run) for run in runs) <= 7


def test_nearest_code_refuses_a_bank_that_does_not_fall(monkeypatch):
    def rising(setup, points, name="oscillator", temperature=None):
        return np.array([3.8e9 + 30e6 * code for code, _, _ in points])
    monkeypatch.setattr(operating.oscillator, "measure", rising)
    with pytest.raises(operating.oscillator.OscillatorError):
        operating.nearest_code(Supply, 4.0e9)


def test_bank_table_keeps_measured_codes_and_fills_the_rest():
    line = 1 / 4.0e9**2 + 1e-21 * (np.arange(16) - 8)
    measured = {str(c): float(line[c]**-0.5) for c in (6, 7, 9)}
    bank = loop.bank_table(measured)
    assert len(bank) == 16
    assert bank == pytest.approx(line**-0.5, rel=1e-9)
    with pytest.raises(Exception):
        loop.bank_table({"8": 4.0e9})
