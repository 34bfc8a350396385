import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import logic_params  # noqa: E402


def test_mean_steps_are_positive_for_a_falling_bank():
    banks = {"slow": 4.3e9 - 30e6 * np.arange(16), "fast": 4.1e9 - 18e6 * np.arange(16)}
    steps = logic_params.mean_steps(banks)
    assert steps["slow"] == pytest.approx(30e6)
    assert steps["fast"] == pytest.approx(18e6)
    # the narrow spread set takes the least step, the wide one the largest
    assert min(steps.values()) == pytest.approx(18e6)
    assert max(steps.values()) == pytest.approx(30e6)


def test_scaled_bank_keeps_its_anchor_and_scales_its_steps():
    bank = 4.2e9 - 20e6 * np.arange(16)
    polys = np.ones((16, 3))
    scaled, scaled_polys = logic_params.scaled(bank, polys, 400e6, 0.5, 200e6)
    anchor = int(np.argmin(np.abs(bank - 4.0e9)))
    assert scaled[anchor] == pytest.approx(bank[anchor])
    assert np.diff(scaled) == pytest.approx(np.full(15, -10e6))
    assert scaled_polys == pytest.approx(0.5 * polys)


def test_only_the_corners_own_temperature_is_read():
    rows = [{"corner": "slow", "temperature_c": "125", "code": "0"},
            {"corner": "slow", "temperature_c": "-40", "code": "0"}]
    assert logic_params.corner_rows(rows) == rows[:1]
    # a tuning.csv from before the temperature column holds the corner's alone
    plain = [{"corner": "tt", "code": "0"}, {"corner": "tt", "code": "1"}]
    assert logic_params.corner_rows(plain) == plain
