import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import plot_tuning  # noqa: E402

HEADER = "corner,temperature_c,code,vi_v,vp_v,frequency_hz,amplitude_v,stress_v,tail_a\n"


def test_the_curves_are_split_by_temperature_with_the_corners_own_apart(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text(HEADER + "slow,125,0,0.4,0.47,4.1e9,1,1,3e-3\nslow,125,0,0.8,0.47,4.2e9,1,1,3e-3\n"
                    "slow,-40,15,0.4,0.47,3.8e9,1,1,3e-3\n")
    corner, own, curves = plot_tuning.read_curves(path)
    assert (corner, own) == ("slow", 125.0)
    assert curves[125.0] == {0: [(0.4, pytest.approx(4.1)), (0.8, pytest.approx(4.2))]}
    assert curves[-40.0] == {15: [(0.4, pytest.approx(3.8))]}


def test_a_file_without_temperatures_is_the_corners_own(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("corner,code,vi_v,vp_v,frequency_hz\ntt,3,0.4,0.47,4.0e9\n")
    assert plot_tuning.read_curves(path)[1:] == (27.0, {27.0: {3: [(0.4, pytest.approx(4.0))]}})
