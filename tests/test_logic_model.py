import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from tomvara import model  # noqa: E402

CYCLES = 400
START_PHASE = 300e-12
VI_OFFSET = 0.02            # vi starts 20 mV off its lock point, about 4 MHz of frequency error


@pytest.fixture(scope="module")
def trajectory(tmp_path_factory):
    """The SystemVerilog model and tomvara/model.py from the same phase and frequency error."""
    folder = tmp_path_factory.mktemp("model")
    entry = logic.load_sets()["tt"]
    parameters, table, temperature = logic.table_of(entry)
    code = 8
    reference = model.Tables(parameters).frequency(code, table["vi_preset_v"], table["v_rest_v"],
                                                   temperature) / model.RATIO
    start_vi = table["vi_preset_v"] + VI_OFFSET
    (folder / "set.params").write_text(logic.parameter_lines(
        entry, reference, {"start_phase_s": START_PHASE, "vi_preset_v": start_vi}))
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches/logic/loop_model.sv"),
                    str(ROOT / "benches/logic/model_tb.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={folder / 'set.params'}",
                             f"+code={code}", f"+cycles={CYCLES}"],
                            check=True, capture_output=True, text=True, timeout=120)
    rows = np.array([[float(v) for v in line.split()[2:5]] for line in result.stdout.splitlines()
                     if line.startswith("step ")])
    assert rows.shape == (CYCLES, 3)

    loop = model.Loop(parameters, reference, temperature, code)
    loop.state[model.E] = START_PHASE
    loop.state[model.VI] = start_vi
    trace = loop.run(CYCLES)
    python = np.column_stack([trace.error, trace.vi, trace.vp])
    return rows, python


def test_trajectory_moves(trajectory):
    rows, _ = trajectory
    assert rows[0, 0] == START_PHASE
    assert np.ptp(rows[:, 0]) > 200e-12
    assert np.ptp(rows[:, 1]) > 5e-3


def test_sv_model_matches_model_py(trajectory):
    rows, python = trajectory
    assert np.max(np.abs(rows[:, 0] - python[:, 0])) < 0.1e-12
    assert np.max(np.abs(rows[:, 1] - python[:, 1])) < 1e-6
    assert np.max(np.abs(rows[:, 2] - python[:, 2])) < 1e-6
