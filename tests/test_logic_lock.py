import pathlib
import subprocess

import pytest

from tomvara import control

ROOT = pathlib.Path(__file__).resolve().parent.parent
WINDOW = 16


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("lock") / "lock.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "rtl/lock_detector.sv"),
                    str(ROOT / "benches/logic/lock_detector_tb.sv")], check=True, capture_output=True)
    return path


def rtl(binary, steps, tmp_path):
    """Lock, difference and loss flags of the RTL after each step of (edges, vi_hi, vi_lo)."""
    path = tmp_path / "steps.txt"
    path.write_text("".join(f"{e} {int(h)} {int(lo)} 1\n" for e, h, lo in steps))
    result = subprocess.run(["vvp", "-n", str(binary), f"+steps={path}"], check=True,
                            capture_output=True, text=True, timeout=60)
    rows = [tuple(int(v) for v in line.split()[2:]) for line in result.stdout.splitlines()
            if line.startswith("step ")]
    assert len(rows) == len(steps)
    return rows


def twin(steps):
    detector = control.LockDetector(WINDOW)
    rows = []
    for edges, high, low in steps:
        detector.step(edges, high, low)
        rows.append((int(detector.lock), detector.difference, int(detector.lost_count),
                     int(detector.lost_vi_hi), int(detector.lost_vi_lo)))
    return rows


def steady(cycles):
    return [(1, False, False)] * cycles


# The directed bench drives the detector behind its synchronisers, and the
# twin delays the flags itself, so the twin is given them two cycles early.
def advanced(steps, stages=control.LockDetector.SYNC_STAGES):
    flags = [(h, lo) for _, h, lo in steps[stages:]] + [(False, False)] * stages
    return [(e, h, lo) for (e, _, _), (h, lo) in zip(steps, flags)]


SCENARIOS = {
    "offset_then_shift_up": steady(4 * WINDOW) + [(0, False, False)] + steady(20) + [(2, False, False)] * 2 + steady(40),
    "offset_then_shift_down": steady(4 * WINDOW) + [(2, False, False)] + steady(20) + [(0, False, False)] * 2 + steady(40),
    "jitter_holds": steady(4 * WINDOW) + [(0, False, False), (2, False, False)] * 30 + steady(10),
    "window_off_by_two": [(2 if k % 8 == 0 else 1, False, False) for k in range(10 * WINDOW)],
    "vi_high": steady(4 * WINDOW + 5) + [(1, True, False)] + steady(40),
    "vi_low_in_acquisition": steady(2 * WINDOW) + [(1, False, True)] + steady(8 * WINDOW),
    "relock_after_loss": steady(4 * WINDOW) + [(3, False, False)] + steady(6 * WINDOW),
}


@pytest.mark.parametrize("name", sorted(SCENARIOS))
def test_rtl_lock_detector_matches_its_twin(binary, tmp_path, name):
    steps = SCENARIOS[name]
    assert rtl(binary, steps, tmp_path) == twin(advanced(steps))


def test_a_shift_of_two_after_an_offset_loses_lock_in_the_rtl(binary, tmp_path):
    rows = rtl(binary, SCENARIOS["offset_then_shift_up"], tmp_path)
    assert rows[4 * WINDOW + 10][:2] == (1, -1)
    assert any(row[0] == 0 and row[2] == 1 for row in rows[4 * WINDOW + 20:])
