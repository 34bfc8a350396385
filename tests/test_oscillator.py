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
