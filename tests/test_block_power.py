import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import block_power  # noqa: E402
from tomvara import spice  # noqa: E402

TOP = """* top
.subckt top vdd vss a
+ b
xone vdd vss a one
* a comment with vdd in it
xcoil vdd vss a b vdd coil
cw a vss 1f
.ends top
"""


# SPLIT TOP LEVEL

def test_each_instance_gets_its_own_supply():
    text, instances = block_power.split_top(TOP, "top")
    assert instances == ["one", "coil"]
    lines = text.splitlines()
    assert ".subckt top vdd vss a b" in lines
    assert "xone vdd_one vss a one" in lines
    assert "xcoil vdd_coil vss a b vdd_coil coil" in lines
    assert "vsense_one vdd vdd_one 0" in lines
    assert "vsense_coil vdd vdd_coil 0" in lines
    assert "cw a vss 1f" in lines
    assert lines.index("vsense_coil vdd vdd_coil 0") < lines.index(".ends top")


def test_the_real_top_level_splits_every_block():
    _, instances = block_power.split_top(spice.TOP.read_text())
    assert set(instances) == set(block_power.GROUPS)


@pytest.mark.parametrize("text", [TOP.replace("cw a vss", "cw vdd vss"), TOP.replace(".subckt top", ".subckt other"),
                                  TOP.replace(".ends top\n", ""), TOP.replace("vdd vss a\n", "vcc vss a\n")],
                         ids=["element on vdd", "no subcircuit", "no ends", "no vdd port"])
def test_a_top_level_it_cannot_split_fails(text):
    with pytest.raises(block_power.PowerError):
        block_power.split_top(text, "top")


# POWER

def test_block_powers_are_supply_times_current():
    time = np.linspace(0, 10e-9, 101)
    first = np.full(time.size, 2e-3)
    second = np.where(time < 5e-9, 1e-3, 3e-3)
    total, powers = block_power.block_powers(time, 1.8, -(first + second), [first, second], 0, 10e-9)
    assert total == pytest.approx(1.8 * 4e-3, rel=1e-2)
    assert powers == pytest.approx([3.6e-3, 3.6e-3], rel=1e-2)
    _, late = block_power.block_powers(time, 1.8, -(first + second), [first, second], 6e-9, 10e-9)
    assert late == pytest.approx([3.6e-3, 5.4e-3], rel=1e-3)


def test_blocks_that_miss_the_supply_fail():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(time.size, 1e-3)
    with pytest.raises(block_power.PowerError, match="add up"):
        block_power.block_powers(time, 1.8, -2.2 * current, [current, current], 0, 10e-9)


def test_a_supply_with_the_wrong_sign_fails():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(time.size, 1e-3)
    with pytest.raises(block_power.PowerError, match="delivers"):
        block_power.block_powers(time, 1.8, current, [-current], 0, 10e-9)


def test_groups_add_their_instances():
    groups = block_power.grouped(["coil", "ldo", "bias"], [1e-3, 2e-3, 0.5e-3])
    assert groups == pytest.approx({"oscillator": 3e-3, "bias": 0.5e-3})
    with pytest.raises(block_power.PowerError):
        block_power.grouped(["nothing"], [1e-3])


def test_missing_block_currents_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "cycles_blocks.dat", 19)
