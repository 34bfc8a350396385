import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


# ROUTING

def test_route_violations_are_the_last_iterations():
    assert flow.route_violations(text("flow_route.log")) == 3


def test_route_log_without_a_count_fails():
    garbled = text("flow_route.log").replace("Number of violations", "Number of shorts")
    with pytest.raises(flow.BenchError):
        flow.route_violations(garbled)
    with pytest.raises(flow.BenchError):
        flow.route_violations("")


# SLACK

def test_timing_session_figures():
    figures = flow.timing_figures(text("flow_timing.log"))
    assert figures["setup_slack"] == pytest.approx(0.2969)
    assert figures["hold_slack"] == pytest.approx(-0.0865)
    assert figures["antenna_violations"] == 0
    assert figures["cells"] == 3072


@pytest.mark.parametrize("line", ["hold_slack -0.0865", "antenna_violations 0"])
def test_timing_session_missing_a_figure_fails(line):
    with pytest.raises(flow.BenchError):
        flow.timing_figures(text("flow_timing.log").replace(line, ""))


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "0.2.9"])
def test_timing_session_unreadable_slack_fails(value):
    with pytest.raises(flow.BenchError):
        flow.timing_figures(text("flow_timing.log").replace("setup_slack 0.2969", f"setup_slack {value}"))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_over_corners(order):
    values = {"slow": {"setup_slack": 0.30, "hold_slack": 0.29},
              "fast": {"setup_slack": 9.41, "hold_slack": -0.11}}
    by_corner = {corner: values[corner] for corner in order}
    assert flow.worst(by_corner, "setup_slack") == pytest.approx(0.30)
    assert flow.worst(by_corner, "hold_slack") == pytest.approx(-0.11)


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.worst({}, "setup_slack")


# POWER

def test_total_power():
    assert flow.total_power_w(text("flow_power.log")) == pytest.approx(2.17e-3)


def test_power_report_that_does_not_add_up_fails():
    garbled = text("flow_power.log").replace("1.55e-03   6.12e-04", "3.10e-03   6.12e-04")
    with pytest.raises(flow.BenchError):
        flow.total_power_w(garbled)


def test_power_report_without_total_fails():
    with pytest.raises(flow.BenchError):
        flow.total_power_w(text("flow_power.log").replace("Total  ", "Sum  "))


def test_annotation_counts():
    report = text("flow_power.log")
    assert flow.annotation(report, "inputs") == (25, 25)
    assert flow.annotation(report, "registers", spare=2) == (345, 346)
    with pytest.raises(flow.BenchError):
        flow.annotation(report, "registers")
    with pytest.raises(flow.BenchError):
        flow.annotation(report.replace("annotated_inputs", "inputs"), "inputs")


# ACTIVITY

# A short dump with known toggles, kept here so that no waveform file is committed
ACTIVITY_DUMP = """\
$date
	today
$end
$timescale
	1ns
$end
$scope module tb $end
$var wire 1 ! clock $end
$scope module dut $end
$var wire 1 " clock $end
$var wire 3 $# count [2:0] $end
$var wire 1 % flag $end
$var parameter 32 & WIDTH $end
$scope module u_sub $end
$var wire 2 ' bus [1:0] $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
b0 $#
x%
b100000 &
b10 '
$end
#10
1!
1"
b1 $#
#20
0!
0"
b10 $#
1%
#30
1!
1"
b11 $#
#40
0!
0"
b100 $#
0%
b01 '
#50
1!
1"
b101 $#
x%
#60
0!
0"
b110 $#
#70
1!
1"
b111 $#
1%
#80
0!
0"
b0 $#
#100
"""


def activity():
    return flow.vcd_activity(ACTIVITY_DUMP, "tb.dut")


@pytest.mark.parametrize("name, density, duty", [
    ("clock", 8e7, 0.4),
    ("count[0]", 8e7, 0.4),
    ("count[1]", 4e7, 0.4),
    ("count[2]", 2e7, 0.4),
    ("flag", 1e7, 0.5),
    ("u_sub.bus[1]", 1e7, 0.4),
    ("u_sub.bus[0]", 1e7, 0.6),
    ("WIDTH[5]", 0.0, 1.0),
    ("WIDTH[4]", 0.0, 0.0),
])
def test_vcd_activity_known_answers(name, density, duty):
    found = activity()[name]
    assert found[0] == pytest.approx(density, abs=1.0)
    assert found[1] == pytest.approx(duty, abs=1e-9)


def test_vcd_activity_stays_under_its_scope():
    names = activity()
    assert "clock" in names and "u_sub.bus[0]" in names
    assert not any(name.startswith(("tb.", "dut.")) for name in names)


def test_activity_density_is_per_nanosecond():
    lines = flow.activity_tcl({"count[0]": (8e7, 0.4)})
    assert "{count[0]} {8.000000e-02 0.400000}" in lines


@pytest.mark.parametrize("change", [
    ("$timescale\n\t1ns\n$end\n", ""),
    ("$enddefinitions $end", ""),
    ("$var wire 3 $# count [2:0] $end", "$var wire 3 $# count [2-0] $end"),
    ("#100\n", "#1o0\n"),
    ("$var wire 1 % flag $end", "$var wire one % flag $end"),
])
def test_garbled_vcd_fails(change):
    garbled = ACTIVITY_DUMP.replace(*change)
    with pytest.raises(flow.BenchError):
        flow.vcd_activity(garbled, "tb.dut")


def test_vcd_that_covers_no_time_fails():
    header = ACTIVITY_DUMP.split("#10\n")[0]
    with pytest.raises(flow.BenchError):
        flow.vcd_activity(header, "tb.dut")


def test_vcd_without_the_scope_fails():
    with pytest.raises(flow.BenchError):
        flow.vcd_activity(ACTIVITY_DUMP, "tb.nothing")
