#!/usr/bin/env python3
import json
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import model, operating, spice  # noqa: E402

SETS = ROOT / "tests" / "cases" / "logic_sets.json"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "logic" / "loop_model.sv",
                                                 ROOT / "benches" / "logic" / "logic_tb.sv"]
RESULT = re.compile(r"^result (\S+) failures=(\d+) checks=(\d+) cycles=(\d+)$", re.M)
CASE_SECONDS = 300          # guard against a hung simulator; the testbench bounds its own cycles
RESOLUTION_HZ = 2e6         # a code within this of the nearest one is accepted too

# Bench-side detector and start-up, the same for every case unless a case sets its own
DEFAULTS = {"start_phase_s": 1e-9, "duty_untrimmed_pct": 50.6, "duty_step_pct": 0.25,
            "comparator_offset_pct": 0.4, "detector_tau_s": 25e-9, "dead_hz": 0.0,
            "hold_offset_hz": 0.0, "fb_half_start": 0.0,
            # regulator's enable and load-step settling to 2.5 mV, worst of the ldo
            # block deck over the 16 crossings and vertices (c04adc6)
            "vosc_enable_s": 23.2e-6, "vosc_step_s": 1.64e-6}


class BenchError(RuntimeError):
    pass


def load_sets(path=SETS):
    try:
        document = json.loads(pathlib.Path(path).read_text())
        sets = document["sets"]
        for name, entry in sets.items():
            model.validate(entry["parameters"])
            float(entry["temperature_c"])
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise BenchError(f"{path}: unusable parameter sets ({exc})") from exc
    return sets


def table_of(entry):
    parameters = entry["parameters"]
    temperature = int(entry["temperature_c"])
    if temperature not in model.TEMPERATURES:
        raise BenchError(f"set temperature {temperature} C is not a fitted temperature")
    return parameters, parameters[f"{temperature}"], temperature


def parameter_lines(entry, reference_hz, extra=None):
    """The model's parameter file for one case: one fitted temperature as name value lines."""
    parameters, table, _ = table_of(entry)
    values = {"fref_hz": reference_hz, "ratio": parameters["ratio"], "vdd": parameters["vdd"],
              "vi_centre_v": parameters["vi_centre_v"], "vi_low_v": parameters["vi_span_v"][0],
              "vi_high_v": parameters["vi_span_v"][1], "vi_codes": len(parameters["vi_codes"]),
              "vi_terms": len(table["vi_poly"][0])}
    for index, code in enumerate(parameters["vi_codes"]):
        values[f"vi_code_{index}"] = code
        for term, coefficient in enumerate(table["vi_poly"][index]):
            values[f"vi_poly_{index}:{term}"] = coefficient
    for code, hertz in enumerate(table["bank_hz"]):
        values[f"bank_hz_{code}"] = hertz
    for key in model.SCALARS:
        if key != "divider_delay_s":
            values[key] = table[key]
    values.update(DEFAULTS)
    values.update(extra or {})
    return "".join(f"{name} {value:.12e}\n" for name, value in values.items())


def expected(entry, reference_hz):
    """Codes the search may end on, and whether it must fail (0), succeed (1) or may do either (2).

    The frequencies are the set's own at vi preset and vp at rest; the nearest
    code and any within RESOLUTION_HZ of it are accepted. Beyond an end code the
    search must fail once the target is more than half the end step out.
    """
    parameters, table, temperature = table_of(entry)
    tables = model.Tables(parameters)
    hertz = [tables.frequency(code, table["vi_preset_v"], table["v_rest_v"], temperature)
             for code in range(model.CODES)]
    target = model.RATIO * reference_hz
    distance = [abs(f - target) for f in hertz]
    best = min(distance)
    codes = sum(1 << code for code in range(model.CODES) if distance[code] <= best + RESOLUTION_HZ)
    beyond = max(target - hertz[0], hertz[-1] - target)
    step = hertz[0] - hertz[1] if target > hertz[0] else hertz[-2] - hertz[-1]
    if beyond <= 0 or beyond < step / 2 - RESOLUTION_HZ:
        return codes, 1
    if beyond > step / 2 + RESOLUTION_HZ:
        return 0, 0
    return codes, 2


def cases(sets):
    """Every case: name, testbench kind, set, reference, plusargs and model extras."""
    nominal = operating.REFERENCE
    table = []
    for name in ("hot", "cold", "low", "high"):
        for reference in (operating.REFERENCE_LOW, operating.REFERENCE, operating.REFERENCE_HIGH):
            table.append((f"search_{name}_{reference / 1e6:g}", "search", name, reference, {}, {}))
    table.append(("search_tt_125", "search", "tt", nominal, {}, {}))
    for name in sorted(set(sets) - {"tt", "hot", "cold", "low", "high"}):
        for reference in (operating.REFERENCE_LOW, operating.REFERENCE, operating.REFERENCE_HIGH):
            table.append((f"search_{name}_{reference / 1e6:g}", "search", name, reference, {}, {}))
    table.append(("reference_100", "search", "tt", 100e6, {}, {}))
    table.append(("reference_150", "search", "tt", 150e6, {}, {}))
    table.append(("reference_100_hot", "search", "hot", 100e6, {}, {}))
    table.append(("reference_150_cold", "search", "cold", 150e6, {}, {}))
    table.append(("dead_oscillator", "search", "tt", nominal, {"expect": 0}, {"dead_hz": 32 * nominal}))
    table.append(("offset_10mhz", "offset", "tt", nominal, {}, {"hold_offset_hz": 10e6}))
    for phase in (0, 1):
        suffix = "_other_phase" if phase else ""
        table.append((f"slips_lost{suffix}", "slips", "tt", nominal, {"direction": 1}, {"fb_half_start": phase}))
        table.append((f"slips_extra{suffix}", "slips", "tt", nominal, {"direction": -1}, {"fb_half_start": phase}))
    table.append(("vi_high", "vi", "tt", nominal, {"direction": 1}, {}))
    table.append(("vi_low", "vi", "tt", nominal, {"direction": -1}, {}))
    table.append(("reset_in_search", "reset", "tt", nominal, {}, {}))
    table.append(("restart_in_search", "restart", "tt", nominal, {}, {}))
    table.append(("register_overrides", "registers", "tt", nominal, {}, {}))
    table.append(("duty_offset_high", "duty", "tt", nominal, {},
                  {"duty_untrimmed_pct": 51.8, "comparator_offset_pct": 1.7}))
    table.append(("duty_offset_low", "duty", "tt", nominal, {},
                  {"duty_untrimmed_pct": 48.7, "comparator_offset_pct": -1.7}))
    return table


def compile_bench(folder):
    binary = folder / "logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_case(binary, folder, case, sets, trace=None):
    """Run one case and return (failures, crashed); a case that cannot run is one failure."""
    name, kind, set_name, reference, options, extra = case
    if set_name not in sets:
        print(f"{name}: no parameter set {set_name}", file=sys.stderr)
        return 1, False
    entry = sets[set_name]
    codes, outcome = expected(entry, reference)
    outcome = options.get("expect", outcome)
    path = folder / f"{name}.params"
    path.write_text(parameter_lines(entry, reference, extra))
    command = ["vvp", "-n", str(binary), f"+params={path}", f"+case={name}", f"+kind={kind}",
               f"+codes={codes:x}", f"+expect_fail={ {0: 1, 1: 0, 2: 2}[outcome] }",
               f"+direction={options.get('direction', 1)}"]
    if trace:
        command.append(f"+trace={trace}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=CASE_SECONDS)
    except subprocess.TimeoutExpired:
        print(f"{name}: vvp timed out", file=sys.stderr)
        return 1, True
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    found = [m for m in RESULT.finditer(log) if m.group(1) == name]
    if result.returncode != 0 or len(found) != 1:
        print(f"{name}: vvp exited {result.returncode} without one result line", file=sys.stderr)
        return 1, result.returncode != 0
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    failures = int(found[0].group(2))
    print(f"{name}: {found[0].group(3)} checks, {failures} failed, {found[0].group(4)} cycles",
          file=sys.stderr)
    return failures, False


def main():
    started = time.monotonic()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    sets = load_sets()
    binary = compile_bench(folder)
    failures = 0
    crashed = False
    table = cases(sets)
    for case in table:
        failed, crash = run_case(binary, folder, case, sets)
        failures += failed
        crashed = crashed or crash
    print(f"failures = {failures}")
    print(f"cases = {len(table)}")
    print(f"bench logic: wall time {time.monotonic() - started:.0f} s, cpu time {spice.cpu_seconds():.0f} s",
          file=sys.stderr)
    if crashed:
        sys.exit("logic: the simulator crashed or hung on a case")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
