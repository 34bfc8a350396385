import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


def test_rtl_synthesises_in_yosys(tmp_path):
    files = " ".join(str(path) for path in SOURCES)
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    result = subprocess.run(["yosys", "-p", f"read_slang {files}; synth -top tomvara_ctrl; stat"],
                            capture_output=True, text=True, timeout=300, cwd=tmp_path, env=environment)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "Found and reported 0 problems" in log
    cells = [int(value) for value in re.findall(r"^\s+(\d+) cells$", log, flags=re.M)]
    assert cells and cells[-1] > 300
    assert not re.search(r"\$_DLATCH", log), "a latch was inferred"
