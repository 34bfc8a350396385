import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from tomvara import model  # noqa: E402

# First-cut set: code 7 at 4.0 GHz with vi at the centre, 50 MHz a code
ENTRY = {"temperature_c": 27, "parameters": model.first_cut_parameters()}
TOP = 4.0e9 + 7 * 50e6


def reference(hertz):
    return hertz / model.RATIO


def test_expected_code_at_a_code_centre():
    assert logic.expected(ENTRY, 125e6) == (1 << 7, 1)


@pytest.mark.parametrize("offset, codes", [(22e6, 1 << 5), (28e6, 1 << 4), (25e6, (1 << 4) | (1 << 5))])
def test_expected_code_about_mid_step(offset, codes):
    assert logic.expected(ENTRY, reference(4.1e9 + offset)) == (codes, 1)


@pytest.mark.parametrize("beyond, outcome", [(20e6, 1), (30e6, 0), (25e6, 2)])
def test_expected_beyond_the_top_code(beyond, outcome):
    codes, result = logic.expected(ENTRY, reference(TOP + beyond))
    assert result == outcome
    assert codes == (0 if outcome == 0 else 1)


@pytest.mark.parametrize("beyond, outcome", [(20e6, 1), (30e6, 0)])
def test_expected_beyond_the_bottom_code(beyond, outcome):
    codes, result = logic.expected(ENTRY, reference(TOP - 15 * 50e6 - beyond))
    assert result == outcome
    assert codes == (0 if outcome == 0 else 1 << 15)


def test_parameter_lines_hold_one_temperature():
    lines = dict(line.split() for line in logic.parameter_lines(ENTRY, 125e6).splitlines())
    assert float(lines["fref_hz"]) == 125e6
    assert float(lines["bank_hz_7"]) == pytest.approx(4.0e9)
    assert int(float(lines["vi_codes"])) == 1 and "vi_poly_0:0" in lines
    assert "divider_delay_s" not in lines


def test_committed_sets_load():
    sets = logic.load_sets()
    assert {"tt", "hot", "cold", "low", "high"} <= set(sets)
    assert all(entry["parameters"]["run"] for entry in sets.values())


@pytest.mark.parametrize("text", ["", "{", json.dumps({"sets": {"tt": {"temperature_c": 27}}}),
                                  json.dumps({"sets": {"tt": {"temperature_c": 27, "parameters": {}}}})])
def test_garbled_sets_fail(tmp_path, text):
    path = tmp_path / "sets.json"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.load_sets(path)


def test_missing_sets_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.load_sets(tmp_path / "none.json")


def test_a_case_that_cannot_run_is_a_failure(tmp_path):
    sets = {"tt": ENTRY}
    case = ("broken", "search", "tt", 125e6, {}, {})
    assert logic.run_case(tmp_path / "missing.vvp", tmp_path, case, sets) == (1, True)
    assert logic.run_case(tmp_path / "missing.vvp", tmp_path, ("orphan", "search", "none", 125e6, {}, {}),
                          sets)[0] == 1


def test_a_compile_error_stops_the_bench(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(; endmodule\n")
    monkeypatch.setattr(logic, "SOURCES", [broken])
    with pytest.raises(logic.BenchError):
        logic.compile_bench(tmp_path)


def test_a_regulator_slower_than_the_bias_wait_is_caught(tmp_path):
    sets = logic.load_sets()
    binary = logic.compile_bench(tmp_path)
    slow = ("regulator_slow", "search", "tt", 125e6, {}, {"vosc_enable_s": 40e-6})
    assert logic.run_case(binary, tmp_path, slow, sets)[0] >= 1
    assert "search counted before vosc settled" in (tmp_path / "regulator_slow.log").read_text()
