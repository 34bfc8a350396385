import os
import pathlib
import subprocess
import re
import types

import numpy as np
import pytest

from tomvara import corners, spice
from tomvara.spice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"

RC_DECK = """RC step for the runner's tests
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.option method=trap
.control
set num_threads=1
tran 20p 5n
wrdata rc.txt v(in) v(out)
meas tran rise_time when v(out)=0.5 rise=1
let half_ps = rise_time * 1e12
echo "half_ps = $&half_ps"
.endc
.end
"""


@pytest.fixture
def bench(tmp_path):
    return types.SimpleNamespace(dir=tmp_path, vdd=1.8)


# READ_WRDATA

def test_read_wrdata_of_an_rc_step():
    # rc_step.txt is ngspice's own output for rc_step.sp beside it.
    time, (source, output) = spice.read_wrdata(CASES / "rc_step.txt", 2)
    assert time.shape == source.shape == output.shape == (269,)
    assert np.interp(3e-9, time, source) == pytest.approx(1.0)
    for t in (2e-9, 3e-9, 5e-9):
        assert np.interp(t, time, output) == pytest.approx(1 - np.exp(-(t - 1.0005e-9) / 1e-9), abs=1e-4)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("columns", [1, 3])
def test_read_wrdata_wrong_column_count(columns):
    with pytest.raises(SimulationError):
        spice.read_wrdata(CASES / "rc_step.txt", columns)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", "0.0 1.0\n", "0.0 1.0 2.0\n1.0 2.0 3.0\n"],
                         ids=["empty", "one row", "odd columns"])
def test_read_wrdata_short_or_odd_file(tmp_path, text):
    path = tmp_path / "short.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, 1)


@pytest.mark.parametrize("text, columns", [
    ("0.0 0.0\n1e-12 Error: no such vector\n", 1),
    ("0.0 0.0\n1e-12 nan\n", 1),
    ("0.0 0.0 0.0 1.0\n1e-12 1.0 2e-12 1.0\n", 2),
    ("0.0 0.0\n2e-12 1.0\n1e-12 2.0\n", 1),
], ids=["garbled", "not a number", "time axes differ", "time runs backwards"])
def test_read_wrdata_refuses_a_bad_file(tmp_path, text, columns):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, columns)


def test_run_refuses_a_dropped_line(bench):
    deck = "dropped line\nv1 a 0 1\nr9 a\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(bench, "dropped", deck)


# RUN

def test_run_returns_the_log(bench):
    log = spice.run(bench, "rc", RC_DECK)
    half = float(log.split("half_ps = ")[1].split()[0])
    assert half == pytest.approx(1000.5 + 1000 * np.log(2), rel=1e-3)
    assert (bench.dir / "rc.log").read_text() == log
    time, (_, output) = spice.read_wrdata(bench.dir / "rc.txt", 2)
    assert output[-1] == pytest.approx(1 - np.exp(-4), abs=1e-3)


@pytest.mark.parametrize("change", [
    ("r1 in out 1k", "r1 in out 1k\n.include /absent/cells.spice"),
    ("meas tran rise_time when v(out)=0.5", "meas tran rise_time when v(out)=5"),
    ("c1 out 0 1p", "c1 out 0 1p\nc2 out float 1p\nc3 float 0 1p"),
], ids=["missing include", "failed measure", "singular matrix"])
def test_run_raises_on_a_failed_deck(bench, change):
    with pytest.raises(SimulationError):
        spice.run(bench, "broken", RC_DECK.replace(*change))


def test_run_raises_on_a_time_out(bench):
    with pytest.raises(SimulationError):
        spice.run(bench, "slow", RC_DECK.replace("tran 20p 5n", "tran 1f 1m"), timeout=0.5)


def test_read_wrdata_drops_a_repeated_time_point(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("0.0 0.0\n1e-12 1.0\n1e-12 2.0\n2e-12 3.0\n")
    time, (value,) = spice.read_wrdata(path, 1)
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert value.tolist() == [0.0, 2.0, 3.0]


RAW = """Title: rc
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xtop.vi)\tvoltage
\t2\ti(v1)\tcurrent
Values:
 0\t0.000000000000000e+00
\t8.550000000000000e-01
\t-7.000000000000000e-04

 1\t1.000000000000000e-12
\t9.000000000000000e-01
\t-6.000000000000000e-04
"""


def test_first_point_reads_node_voltages_at_time_zero(tmp_path):
    path = tmp_path / "seed.raw"
    path.write_text(RAW)
    assert spice.first_point(path) == {"v(xtop.vi)": 0.855}


@pytest.mark.parametrize("text", ["", "Title: rc\nNo. Variables: 2\n"], ids=["empty", "no tables"])
def test_first_point_refuses_a_garbled_rawfile(tmp_path, text):
    path = tmp_path / "seed.raw"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.first_point(path)


def test_first_point_refuses_a_missing_rawfile(tmp_path):
    with pytest.raises(SimulationError):
        spice.first_point(tmp_path / "absent.raw")


# RECOVERED STEPPING

STEPPING = ["Note: Starting source stepping",
            "Warning: singular matrix:  check node xbias.tail_set_point", ""]


def test_singular_matrix_passes_once_source_stepping_completes():
    assert spice.stepping_recovered(STEPPING[2:] + ["Note: Source stepping completed"])
    assert spice.stepping_recovered(STEPPING[1:] + ["Note: Source stepping completed"])


def test_a_failed_stepping_passes_on_to_the_next():
    # the whole loop's seed at tt, 1.89 V
    rest = ["    in line b.xtop.xdiv2.xrbp.brbody", "", "Note: Starting dynamic gmin stepping",
            "Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
            "Note: True gmin stepping completed"]
    assert spice.stepping_recovered(rest)


def test_a_resistor_overflow_passes_once_stepping_completes(tmp_path, monkeypatch):
    log = ("Error: 2.72329e+183, 2 out of range for ^\n    in line b.xtop.xdiv2.xrbp.brbody\n"
           "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    setup = types.SimpleNamespace(dir=tmp_path)

    def ngspice(ending):
        monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: types.SimpleNamespace(
            returncode=0, stdout="", stderr=log + ending))

    ngspice("Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert "completed" in spice.run_unchecked(setup, "seed", "deck\n")
    ngspice("Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n")
    with pytest.raises(SimulationError, match="out of range"):
        spice.run_unchecked(setup, "seed", "deck\n")


@pytest.mark.parametrize("rest", [
    [],
    ["Warning: Source stepping failed"],
    ["Warning: singular matrix:  check node x", "Warning: Source stepping failed"],
    ["doAnalyses: TRAN:  Timestep too small", "Note: Source stepping completed"],
])
def test_singular_matrix_stays_an_error_without_completed_stepping(rest):
    assert not spice.stepping_recovered(rest)


# CELL NETLISTS

def drawn_project(tmp_path):
    configuration = tmp_path / "tomvara.toml"
    layout = tmp_path / "vco_tank.gds"
    configuration.write_text(f'[[cell]]\nname = "vco_tank"\nlayout = "{layout}"\nparasitics = "c"\n')
    return configuration


def test_a_drawn_cell_is_simulated_from_its_extraction(tmp_path):
    configuration = drawn_project(tmp_path)
    (tmp_path / "vco_tank.gds").write_bytes(b"gds")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "vco_tank.spice").write_text(".subckt vco_tank\n.ends\n")
    paths = spice.cell_netlists(configuration, extracted)
    names = [path.name for path in paths]
    assert extracted / "vco_tank.spice" in paths
    assert names.count("vco_tank.spice") == 1 and "coil.spice" in names and "tomvara.spice" not in names


@pytest.mark.parametrize("written", [(), ("extraction",), ("extraction", "layout")])
def test_a_missing_or_stale_extraction_raises(tmp_path, written):
    configuration = drawn_project(tmp_path)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for item in written:
        path = extracted / "vco_tank.spice" if item == "extraction" else tmp_path / "vco_tank.gds"
        path.write_text("x")
    if len(written) == 2:
        stamp = (extracted / "vco_tank.spice").stat().st_mtime
        os.utime(tmp_path / "vco_tank.gds", (stamp + 10, stamp + 10))
    with pytest.raises(SimulationError):
        spice.cell_netlists(configuration, extracted)


def test_without_a_layout_key_every_cell_is_its_schematic(tmp_path):
    configuration = tmp_path / "tomvara.toml"
    configuration.write_text('[library]\ncells = ["coil"]\n')
    assert spice.cell_netlists(configuration, tmp_path) == spice.leaf_cells()


# OPERATING POINT CHECK

def divider_point(tmp_path, change=None):
    # 0.9 V at mid and 0.9 mA from each source
    subprocess.run(["ngspice", "-b", str(CASES / "op_divider.sp")], cwd=tmp_path,
                   capture_output=True, check=True)
    text = (tmp_path / "op_divider.raw").read_text()
    path = tmp_path / "op.raw"
    path.write_text(text.replace(*change) if change else text)
    return path


def test_a_good_point_passes(tmp_path):
    voltages, drawn = spice.check_operating_point(divider_point(tmp_path), 1.8, ["vdd", "vtank"])
    assert voltages["v(mid)"] == pytest.approx(0.9)
    assert drawn == pytest.approx(1.8e-3)


def test_a_node_far_below_ground_fails_by_name(tmp_path):
    path = divider_point(tmp_path, ("9.000000000000001e-01", "-5.840870000000000e+02"))
    with pytest.raises(spice.OperatingPointError, match=r"v\(mid\) at -584\.1 V"):
        spice.check_operating_point(path, 1.8, ["vdd", "vtank"])


@pytest.mark.parametrize("value, passes", [("-2.900000000000000e-01", True), ("-3.100000000000000e-01", False),
                                           ("2.990000000000000e+00", True), ("3.010000000000000e+00", False),
                                           ("nan", False)])
def test_the_window_is_from_minus_0v3_to_1v2_over_the_supply(tmp_path, value, passes):
    path = divider_point(tmp_path, ("9.000000000000001e-01", value))
    if passes:
        spice.check_operating_point(path, 1.8, ["vdd"])
    else:
        with pytest.raises(spice.OperatingPointError, match=r"v\(mid\)"):
            spice.check_operating_point(path, 1.8, ["vdd"])


def test_the_supply_budget_counts_every_supply_source(tmp_path):
    path = divider_point(tmp_path)
    spice.check_operating_point(path, 1.8, ["vdd", "vtank"], budget=1.0e-3)
    spice.check_operating_point(path, 1.8, ["vdd"], budget=0.8e-3)
    with pytest.raises(spice.OperatingPointError, match="1.8 mA through vdd, vtank"):
        spice.check_operating_point(path, 1.8, ["vdd", "vtank"], budget=0.8e-3)


def test_the_default_budget_is_the_whole_ip(tmp_path):
    path = divider_point(tmp_path, ("\t-9.000000000000000e-04", "\t-2.700000000000000e-02"))
    spice.check_operating_point(path, 1.8, ["vtank"])
    with pytest.raises(spice.OperatingPointError, match="27.9 mA"):
        spice.check_operating_point(path, 1.8, ["vdd", "vtank"])


def test_a_supply_source_without_a_current_fails(tmp_path):
    with pytest.raises(spice.OperatingPointError, match="vsupply"):
        spice.check_operating_point(divider_point(tmp_path), 1.8, ["vdd", "vsupply"])


@pytest.mark.parametrize("change", [
    ("Values:", "Numbers:"),
    ("9.000000000000001e-01", "garbled"),
    ("No. Variables: 5", "No. Variables: 7"),
    ("\t2\tv(mid)\tvoltage\n", "\t2\tv(mid)\n"),
], ids=["no values", "not a number", "short table", "no kind"])
def test_a_garbled_point_fails(tmp_path, change):
    with pytest.raises(spice.OperatingPointError):
        spice.check_operating_point(divider_point(tmp_path, change), 1.8, ["vdd"])


def test_a_missing_or_empty_point_fails(tmp_path):
    with pytest.raises(spice.OperatingPointError):
        spice.check_operating_point(tmp_path / "absent.raw", 1.8, [])
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(spice.OperatingPointError):
        spice.check_operating_point(tmp_path / "empty.raw", 1.8, [])


def gate_verdict(tmp_path, path, vdd, sources, budget=spice.SUPPLY_BUDGET):
    program = tmp_path / "gate.awk"
    program.write_text(spice.gate_program(vdd, sources, budget))
    verdict = tmp_path / "verdict.raw"
    subprocess.run(["awk", "-v", f"verdict={verdict}", "-f", str(program), str(path)], check=True)
    return verdict.read_text().split("Values:")[1].split()[1]


@pytest.mark.parametrize("change, budget, verdict", [
    (None, 1.0e-3, "1"),
    (None, 0.8e-3, "0"),
    (("9.000000000000001e-01", "-5.840870000000000e+02"), 1.0e-3, "0"),
    (("9.000000000000001e-01", "3.010000000000000e+00"), 1.0e-3, "0"),
    (("9.000000000000001e-01", "2.990000000000000e+00"), 1.0e-3, "1"),
    (("9.000000000000001e-01", "nan"), 1.0e-3, "0"),
    (("No. Variables: 5", "No. Variables: 7"), 1.0e-3, "0"),
    (("\tvoltage", "\tnotype"), 1.0e-3, "0"),
], ids=["good", "over budget", "far below ground", "over the window", "inside the window", "not a number",
        "short table", "no node voltage"])
def test_the_gate_agrees_with_the_check(tmp_path, change, budget, verdict):
    path = divider_point(tmp_path, change)
    assert gate_verdict(tmp_path, path, 1.8, ["vdd", "vtank"], budget) == verdict
    if verdict == "1":
        spice.check_operating_point(path, 1.8, ["vdd", "vtank"], budget)
    else:
        with pytest.raises(spice.OperatingPointError):
            spice.check_operating_point(path, 1.8, ["vdd", "vtank"], budget)


def test_supply_sources_from_vdd_and_the_centre_tap():
    deck = ("title\n.subckt cell vdd out\nvinner vdd 0 1\n.ends\nVdd vdd 0 1.8\nvsupply vdd gnd 1.8\n"
            "vtank ct 0 1.8\nvin in 0 0.9\nvpull 0 vdd 1\n.control\nop\n.endc\n.end\n")
    assert spice.supply_sources(deck) == ["vdd", "vsupply", "vtank"]


SUPPLY_DECK = """Supply for the runner's operating point check
vdd vdd 0 1.8
rload vdd 0 1k
vhigh high 0 3.1
rhigh high 0 1k
.control
set num_threads=1
op
let drawn = -1e3 * op1.i(vdd)
echo "drawn_ma = $&drawn"
.endc
.end
"""


def test_run_checks_the_point_before_the_deck(bench):
    log = spice.run(bench, "supply", SUPPLY_DECK.replace("3.1", "2.9"))
    assert float(log.split("drawn_ma = ")[1].split()[0]) == pytest.approx(1.8)
    assert "op\nset filetype=ascii\nwrite supply_op.raw all" in (bench.dir / "supply.sp").read_text()


def test_run_fails_naming_a_node_outside_the_rails(bench):
    with pytest.raises(spice.OperatingPointError, match=r"v\(high\) at 3.1 V"):
        spice.run(bench, "supply", SUPPLY_DECK)
    # the last attempt: source stepping from the start, after gmin stepping
    assert ".option noopiter gminsteps=0\n.control" in (bench.dir / "supply.sp").read_text()
    assert "drawn_ma" not in (bench.dir / "supply.log").read_text()


def test_run_tries_gmin_then_source_stepping(bench, monkeypatch):
    decks = []

    def attempt(setup, name, deck, timeout, allow, budget):
        decks.append(deck)
        if len(decks) < 3:
            raise spice.OperatingPointError("v(xlfp.xrtop.t2) at -32.75 V")
        return "log"

    monkeypatch.setattr(spice, "attempt", attempt)
    assert spice.run(bench, "supply", SUPPLY_DECK) == "log"
    assert [".option noopiter" in deck for deck in decks] == [False, True, True]
    assert ["gminsteps=0" in deck for deck in decks] == [False, False, True]


def test_run_fails_a_supply_over_its_budget(bench):
    with pytest.raises(spice.OperatingPointError, match="over twice"):
        spice.run(bench, "supply", SUPPLY_DECK.replace("3.1", "2.9"), budget=0.8e-3)
    spice.run(bench, "supply", SUPPLY_DECK.replace("3.1", "2.9"), budget=1.0e-3)


def test_run_needs_a_control_section(bench):
    with pytest.raises(SimulationError, match=".control"):
        spice.run(bench, "plain", "plain\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")


INTEGRATOR_DECK = """Behavioural phase integrator held by its .ic
vdd vdd 0 1.8
rload vdd 0 10k
cphase phase 0 1
rleak phase 0 1e12
bphase 0 phase i = 1e-9
.ic v(phase)=0
.control
set num_threads=1
tran 1p 2p
.endc
.end
"""


def test_run_checks_the_point_with_the_decks_initial_conditions(bench):
    spice.run(bench, "integrator", INTEGRATOR_DECK)
    with pytest.raises(spice.OperatingPointError, match=r"v\(phase\)"):
        spice.run(bench, "integrator", INTEGRATOR_DECK.replace(".ic v(phase)=0\n", ""))


def test_initial_conditions_of_a_deck():
    deck = "title\n.ic v(vi)=0.8816 V(Phase)=0\n+ v(xtop.outp)=1.85\nr1 a 0 1k\n.ic v(b) = -1e-3\n"
    assert spice.initial_conditions(deck) == {"v(vi)": 0.8816, "v(phase)": 0.0, "v(xtop.outp)": 1.85,
                                               "v(b)": -1e-3}
    with pytest.raises(SimulationError):
        spice.initial_conditions(".ic v(vi)={supply/2}\n")


@pytest.mark.parametrize("pinned, verdict", [({"v(mid)": 0.9}, "1"), ({"v(mid)": 3.2}, "0")])
def test_a_pinned_node_is_checked_at_its_initial_condition(tmp_path, pinned, verdict):
    path = divider_point(tmp_path, ("9.000000000000001e-01", "-5.840870000000000e+02"))
    program = tmp_path / "gate.awk"
    program.write_text(spice.gate_program(1.8, ["vdd"], spice.SUPPLY_BUDGET, pinned))
    subprocess.run(["awk", "-v", f"verdict={tmp_path / 'verdict.raw'}", "-f", str(program), str(path)], check=True)
    assert (tmp_path / "verdict.raw").read_text().split()[-1] == verdict
    if verdict == "1":
        spice.check_operating_point(path, 1.8, ["vdd"], pinned=pinned)
    else:
        with pytest.raises(spice.OperatingPointError, match=r"v\(mid\) at 3.2 V"):
            spice.check_operating_point(path, 1.8, ["vdd"], pinned=pinned)


# HEADERS AT OTHER TEMPERATURES

def test_a_temperature_header_is_written_once_and_replaced_whole(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    setup = types.SimpleNamespace(dir=tmp_path, header=header)
    first = spice.Setup.header_at(setup, -40)
    assert first.read_text() == "* tt\n.temp -40\n.param vdd=1.8\n"
    inode = first.stat().st_ino
    # asked again while ngspice runs may be reading it: left alone
    assert spice.Setup.header_at(setup, -40).stat().st_ino == inode
    # a changed corner header: replaced by a new file, never truncated in place
    header.write_text("* ss\n.temp 27\n.param vdd=1.62\n")
    assert spice.Setup.header_at(setup, -40).read_text() == "* ss\n.temp -40\n.param vdd=1.62\n"
    assert [path.name for path in tmp_path.iterdir() if ".spice." in path.name] == []


# PARALLEL DEVICES

FINGERS = """.subckt pair a b t vss
X0 t a b vss sky130_fd_pr__nfet_01v8 ad=0.69 pd=5.2 as=0.69 ps=5.2 w=4.9 l=0.22
X1 b a t vss sky130_fd_pr__nfet_01v8 ad=0.69 pd=5.2 as=0.69 ps=5.2 w=4.9 l=0.22
X2 t a b vss sky130_fd_pr__nfet_01v8 ad=0.69
+ pd=5.2 as=0.69 ps=5.2 w=4.9 l=0.22
X3 t a b vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.6 as=0.69 ps=5.2 w=4.9 l=0.22
X4 b a t vss sky130_fd_pr__nfet_01v8 ad=0.69 pd=5.2 as=1.4 ps=10.6 w=4.9 l=0.22
X5 t a b vss sky130_fd_pr__nfet_01v8 ad=0.69 pd=5.2 as=0.69 ps=5.2 w=4.9 l=0.22 m=2
X6 t b a vss sky130_fd_pr__nfet_01v8 ad=0.69 pd=5.2 as=0.69 ps=5.2 w=4.9 l=0.22
C0 a vss 1f
.ends pair
"""


def test_parallel_fingers_become_one_instance_with_m():
    lines = spice.parallel_merged(FINGERS).splitlines()
    devices = [line for line in lines if line.startswith("X")]
    # X0 to X2 alike, X1 with drain and source the other way; X4 is X3 turned round
    assert devices[0].startswith("X0 t a b vss") and devices[0].endswith(" m=3 mult=3")
    assert devices[1].startswith("X3 ") and devices[1].endswith(" m=2 mult=2")
    # an instance that has its own m, and one on other nets, stay as they are
    assert devices[2].endswith("m=2") and devices[2].startswith("X5 ")
    assert devices[3].startswith("X6 ") and " m=" not in devices[3]
    assert len(devices) == 4
    assert "C0 a vss 1f" in lines


def test_devices_outside_a_subcircuit_or_in_another_stay_apart():
    text = ("X0 t a b 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nX1 t a b 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            ".subckt one t a b\nX0 t a b 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends one\n"
            ".subckt two t a b\nX0 t a b 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends two\n")
    assert spice.parallel_merged(text) == text


def test_the_runs_netlist_is_merged_beside_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt drawn t a b\nX0 t a b 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                       "X1 t a b 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends drawn\n")
    path = spice.merged_netlist(netlist, tmp_path / "run")
    assert path.parent == tmp_path / "run" and netlist.read_text().count("X1") == 1
    assert "X0 t a b 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2" in path.read_text()


def test_merged_fingers_draw_what_the_fingers_draw(tmp_path):
    header, _ = corners.header_text("tt")
    cell = (".subckt fingers d g s\n"
            + "".join(f"X{index} {'d g s' if index % 2 else 's g d'} s sky130_fd_pr__nfet_01v8 "
                      "w=4.9 l=0.22 ad=0.69 as=0.69 pd=5.2 ps=5.2\n" for index in range(4))
            + ".ends fingers\n")
    deck = ("{title}\n{header}\n{cell}\nvd d 0 1.2\nvg g 0 0.9\nxf d g 0 fingers\n"
            ".control\nop\nprint i(vd)\n.endc\n.end\n")
    currents = []
    for title, text in (("fingers", cell), ("merged", spice.parallel_merged(cell))):
        path = tmp_path / f"{title}.sp"
        path.write_text(deck.format(title=title, header=header, cell=text))
        log = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300).stdout
        currents.append(float(re.search(r"i\(vd\) = (\S+)", log).group(1)))
    assert currents[0] != 0
    assert currents[1] == pytest.approx(currents[0], rel=1e-9)


def test_size_reasons_after_dollar_close_a_device_and_hold_no_parameter():
    # netgen reads key=value words after $ as the device's parameters, and a
    # continuation joined behind a $ comment would be commented out with it
    for path in sorted((pathlib.Path(__file__).resolve().parent.parent / "cells").glob("*.spice")):
        lines = path.read_text().splitlines() + [""]
        for index, line in enumerate(lines[:-1]):
            if " $ " in line:
                assert not line.startswith("*") and not lines[index + 1].startswith("+"), f"{path.name}:{index + 1}"
                assert "=" not in line.split(" $ ", 1)[1], f"{path.name}:{index + 1}"
