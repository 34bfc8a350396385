"""tools/block.py: a block deck run with the operating-point check in front of it."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import block  # noqa: E402

DIVIDER = """Divider for the block runner's tests
.param vdd=1.8
vdd vdd 0 {vdd}
vtop top 0 {top}
r1 top mid 1k
r2 mid 0 1k
c1 mid 0 1p
.ic v(mid)={vdd/2}
.control
set num_threads=1
tran 10p 1n
meas tran level find v(mid) at=1n
meas tran never when v(mid)=10 rise=1
echo "level_v = $&level"
.endc
.end
"""


def run(tmp_path, top):
    (tmp_path / "divider.sp").write_text(DIVIDER.replace("{top}", str(top)))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "block.py"), "divider", str(tmp_path), "tt"],
                          capture_output=True, text=True, timeout=120)


def test_a_deck_within_the_rails_runs_and_a_failed_measure_is_its_own(tmp_path):
    result = run(tmp_path, 1.8)
    assert result.returncode == 0, result.stderr
    assert "level_v = 0.9" in (tmp_path / "divider.log").read_text()


def test_a_node_outside_the_rails_stops_the_deck_and_is_named(tmp_path):
    result = run(tmp_path, 8.0)
    assert result.returncode != 0
    assert "v(top) at 8 V" in result.stderr
    assert "level_v" not in (tmp_path / "divider.log").read_text()


def test_braced_initial_conditions_become_numbers():
    deck = ".param half={vdd/2} period=8n\n.ic v(a)={half} v(b)=0.3 v(c)={vdd+0.05}\n"
    resolved = block.resolved(deck, 1.71)
    assert ".ic v(a)=0.855 v(b)=0.3 v(c)=1.76\n" in resolved


def test_spice_numbers_carry_their_scale():
    assert block.value("8n", {}) == 8e-9
    assert block.value("2meg", {}) == 2e6
    assert block.value("{vdd*2}", {"vdd": 1.5}) == 3.0
