import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ci_cost  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_lines_of_every_form(tmp_path):
    log = tmp_path / "command.log"
    write(log, "fmin_ghz = 3.7\n"
               "bench vco at tt: wall time 300 s, cpu time 290 s\n"
               "bench pump at slow sample 7: wall time 40 s, cpu time 36 s\n"
               "bench flow: wall time 600 s, cpu time 1020 s\n"
               "bench vco at tt: wall time 3 s\n")
    assert ci_cost.read_log(log) == [("vco", "tt", "", 300, 290), ("pump", "slow", "7", 40, 36),
                                     ("flow", "", "", 600, 1020)]


def test_fault_runs_are_kept_apart(tmp_path):
    root = tmp_path / "tomvara"
    write(root / "spec" / "model" / "tt" / "command.log", "bench model at tt: wall time 100 s, cpu time 240 s\n")
    write(root / "faults" / "short" / "run" / "spec" / "model" / "tt" / "command.log",
          "bench model at tt: wall time 90 s, cpu time 180 s\n")
    write(root / "spec" / "gm" / "tt" / "command.log", "gm: ngspice exited 1\n")
    runs, untimed = ci_cost.collect([root])
    assert sorted(runs) == [("fault short", "model", "tt", "", 90, 180), ("tomvara", "model", "tt", "", 100, 240)]
    assert untimed == [root / "spec" / "gm" / "tt" / "command.log"]
    text = ci_cost.table(runs, untimed)
    assert "| fault short | 1 | 3.0 |" in text
    assert "| model | 1 | 4.0 |" in text
    assert "| total | 2 | 7.0 |" in text
    assert "no time logged" in text


def test_totals_sort_by_cost_either_order():
    runs = [("tomvara", "duty", "tt", "", 10, 60), ("tomvara", "pump", "tt", "", 10, 120)]
    for order in (runs, runs[::-1]):
        lines = ci_cost.table(order).splitlines()
        first = lines.index("| bench or fault | runs | cpu minutes |") + 2
        assert lines[first] == "| pump | 1 | 2.0 |"


def test_nothing_timed_fails(tmp_path):
    write(tmp_path / "spec" / "vco" / "tt" / "command.log", "garbled\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.table(*ci_cost.collect([tmp_path]))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "ci_cost.py"), str(tmp_path / "absent")],
                            capture_output=True, text=True)
    assert result.returncode != 0
