import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRAW = "layout/vco_tank.py build/gds/vco_tank.gds"
EXTRACT = "signoff extract signoff/tank.toml vco_tank"
OSCILLATOR_TARGETS = ("lock", "power", "ramp", "crossings", "gmid", "lsweep", "vosc-study", "vco_tank", "varactor")


@pytest.fixture
def clone(tmp_path):
    """The committed sources without build/, as a fresh clone holds them."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    names = [name for name in listed.decode().split("\0") if name]
    assert "Makefile" in names
    for name in names:
        if (ROOT / name).is_file():
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, tmp_path / name)
    assert not (tmp_path / "build").exists()
    return tmp_path


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", "-C", str(folder), "PYTHON=python3", target], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [line.strip() for line in result.stdout.splitlines() if not line.startswith("make")]


def built(folder):
    """The drawn and extracted tank, newer than every source."""
    later = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file()) + 10
    for name in ("build/gds/vco_tank.gds", "build/extracted/vco_tank.spice"):
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        os.utime(path, (later, later))
        later += 10


@pytest.mark.parametrize("target", OSCILLATOR_TARGETS)
def test_a_fresh_clone_draws_and_extracts_the_tank_first(clone, target):
    lines = dry_run(clone, target)
    assert EXTRACT in lines
    extract = lines.index(EXTRACT)
    assert any(line.endswith(DRAW) for line in lines[:extract])
    assert len(lines) > extract + 1


def test_lock_runs_the_loop_after_the_extraction(clone):
    lines = dry_run(clone, "lock")
    assert lines.index(EXTRACT) < lines.index("TOMVARA_CORNER=tt python3 benches/loop.py")


def test_an_extraction_newer_than_its_sources_is_kept(clone):
    built(clone)
    lines = dry_run(clone, "lock")
    assert EXTRACT not in lines and not any(line.endswith(DRAW) for line in lines)
    assert "TOMVARA_CORNER=tt python3 benches/loop.py" in lines


@pytest.mark.parametrize("source", ["layout/vco_tank.py", "cells/vco_tank.spice"])
def test_a_changed_source_extracts_again(clone, source):
    built(clone)
    later = (clone / "build/extracted/vco_tank.spice").stat().st_mtime + 10
    os.utime(clone / source, (later, later))
    lines = dry_run(clone, "lock")
    assert EXTRACT in lines
    assert any(line.endswith(DRAW) for line in lines) == (source == "layout/vco_tank.py")
