#!/usr/bin/env python3
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from tomvara import spice  # noqa: E402

LIB_DIR = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
ACTIVITY_CASE = "search_tt_125"
# Yosys re-encodes the band search's state, so one of its registers has no RTL
# counterpart and keeps OpenSTA's propagated activity.
REGISTERS_UNANNOTATED = 2
FLOW_SECONDS = 3600
SESSION_SECONDS = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class BenchError(RuntimeError):
    pass


# REPORT READERS

def last_number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise BenchError(f"no {what} in the report")
    return found[-1]


def route_violations(route_log):
    """Violations left by the detailed router's last iteration."""
    return int(last_number(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log,
                           "detailed routing violation count"))


def session_figures(text):
    """The figures one sta.tcl session prints, as floats by name."""
    figures = {}
    for name in ("cells", "cell_area_um2", "die_area_um2", "setup_slack", "hold_slack",
                 "antenna_violations"):
        found = re.findall(rf"^{name} (\S+)\s*$", text, re.M)
        if not found:
            continue
        try:
            value = float(found[-1])
        except ValueError as exc:
            raise BenchError(f"{name} is not a number: {found[-1]}") from exc
        if not math.isfinite(value):
            raise BenchError(f"{name} is {found[-1]}: a path is unconstrained or missing")
        figures[name] = value
    return figures


def timing_figures(text):
    figures = session_figures(text)
    for name in ("setup_slack", "hold_slack", "antenna_violations"):
        if name not in figures:
            raise BenchError(f"no {name} in the timing session")
    return figures


def worst(by_corner, name):
    """The least of one figure over the corners' sessions."""
    values = [figures[name] for figures in by_corner.values()]
    if not values:
        raise BenchError(f"no corner gave {name}")
    return min(values)


def total_power_w(text):
    """Total of OpenSTA's report_power table, in watts."""
    row = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$",
                     text, re.M)
    if len(row) != 1:
        raise BenchError("no single Total row in the power report")
    internal, switching, leakage, total = (float(value) for value in row[0])
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) or total <= 0:
        raise BenchError("the power report's Total row does not add up")
    return total


def annotation(text, what, spare=0):
    """Count of ports or registers that got the bench's activity; at most spare may lack it."""
    found = re.findall(rf"^annotated_{what} (\d+) of (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"no count of annotated {what}")
    done, total = (int(value) for value in found[0])
    if total == 0 or done > total or total - done > spare:
        raise BenchError(f"only {done} of {total} {what} have the logic bench's activity")
    return done, total


# WAVEFORM ACTIVITY

def vcd_activity(text, scope):
    """Toggle density (per second) and duty of every bit under scope (dotted path).

    Names are relative to scope, dotted below it, with [i] on vector bits. An
    edge into or out of x or z counts as no toggle and x is no high time.
    """
    timescale = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", text)
    if not timescale:
        raise BenchError("the VCD has no timescale")
    unit = int(timescale.group(1)) * TIME_UNITS[timescale.group(2)]

    bits = {}        # id -> [(name, offset)]
    path = []
    header, _, body = text.partition("$enddefinitions")
    if not body:
        raise BenchError("the VCD has no $enddefinitions")
    commands = []
    for token in header.split():
        if token in ("$scope", "$upscope", "$var"):
            commands.append([token])
        elif token == "$end":
            commands.append(None)
        elif commands and commands[-1] is not None:
            commands[-1].append(token)
    for words in commands:
        if words is None:
            continue
        if words[0] == "$scope":
            path.append(words[2])
        elif words[0] == "$upscope":
            if not path:
                raise BenchError("the VCD closes a scope it never opened")
            path.pop()
        else:
            if len(words) < 5:
                raise BenchError(f"unreadable VCD line: {' '.join(words)}")
            if not words[2].isdigit():
                raise BenchError(f"unreadable VCD width in {' '.join(words)}")
            width, code, name = int(words[2]), words[3], words[4]
            dotted = ".".join(path)
            if dotted != scope and not dotted.startswith(scope + "."):
                continue
            prefix = dotted[len(scope) + 1:]
            full = f"{prefix}.{name}" if prefix else name
            if width == 1 and (len(words) < 6 or not words[5].startswith("[")):
                bits.setdefault(code, []).append((full, None))
                continue
            if len(words) > 5:
                declared = re.fullmatch(r"\[(-?\d+):(-?\d+)\]", words[5])
                if not declared:
                    raise BenchError(f"the VCD's {full} has an unreadable bit range {words[5]}")
                msb, lsb = int(declared.group(1)), int(declared.group(2))
            else:
                msb, lsb = width - 1, 0
            step = -1 if msb >= lsb else 1
            for offset, index in enumerate(range(msb, lsb + step, step)):
                bits.setdefault(code, []).append((f"{full}[{index}]", offset))
    if not bits:
        raise BenchError(f"the VCD has no signal under {scope}")

    state = {}       # (id, offset) -> [value, since, toggles, high]
    now = 0
    start = None
    pending = None
    skip = False
    for token in body.split():
        if skip:
            skip = False
        elif pending is not None:
            record(state, bits, token, list(pending), now)
            pending = None
        elif token.startswith("#"):
            if not token[1:].isdigit():
                raise BenchError(f"unreadable VCD time {token}")
            now = int(token[1:])
            start = now if start is None else start
        elif token[0] in "01xzXZ" and len(token) > 1:
            record(state, bits, token[1:], [token[0]], now)
        elif token[0] in "bB":
            pending = token[1:]
        elif token[0] in "rR":
            skip = True
    if start is None or now <= start:
        raise BenchError("the VCD covers no time")

    duration = (now - start) * unit
    activity = {}
    for code, names in bits.items():
        for name, offset in names:
            value, since, toggles, high = state.get((code, offset), ["x", now, 0, 0])
            if value == "1":
                high += now - since
            activity[name] = (toggles / duration, high * unit / duration)
    return activity


def record(state, bits, code, values, now):
    if code not in bits:
        return
    width = max((offset or 0) for _, offset in bits[code]) + 1
    values = [value.lower() for value in values]
    if len(values) < width:
        fill = values[0] if values[0] in "xz" else "0"
        values = [fill] * (width - len(values)) + values
    for _, offset in bits[code]:
        value = values[offset or 0]
        entry = state.setdefault((code, offset), [value, now, 0, 0])
        previous, since = entry[0], entry[1]
        if previous == value:
            continue
        if previous == "1":
            entry[3] += now - since
        if {previous, value} == {"0", "1"}:
            entry[2] += 1
        entry[0], entry[1] = value, now


def activity_tcl(activity, time_unit_s=1e-9):
    """A Tcl dict of name to {density duty}, density per session time unit (ns)."""
    lines = ["set activity [dict create"]
    for name in sorted(activity):
        density, duty = activity[name]
        lines.append(f"    {{{name}}} {{{density * time_unit_s:.6e} {duty:.6f}}}")
    lines.append("]")
    return " \\\n".join(lines) + "\n"


# RUNS

def run(command, log, seconds, environment=None, what="a step"):
    started = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=seconds,
                                env=environment, cwd=ROOT)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{what} timed out after {seconds} s") from exc
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} exited {result.returncode}, see {log}")
    print(f"{what}: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return result.stdout


def waveform(folder):
    """The logic bench's ordinary locking case, dumped to a VCD."""
    sources = logic.SOURCES + [ROOT / "benches" / "flow" / "dump.sv"]
    binary = folder / "activity.vvp"
    run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
        folder / "compile.log", 300, what="iverilog")
    sets = logic.load_sets()
    case = next(entry for entry in logic.cases(sets) if entry[0] == ACTIVITY_CASE)
    name, kind, set_name, reference, options, extra = case
    codes, outcome = logic.expected(sets[set_name], reference)
    parameters = folder / f"{name}.params"
    parameters.write_text(logic.parameter_lines(sets[set_name], reference, extra))
    vcd = folder / f"{name}.vcd"
    text = run(["vvp", "-n", str(binary), f"+params={parameters}", f"+case={name}", f"+kind={kind}",
                f"+codes={codes:x}", "+expect_fail=0", "+direction=1", f"+vcd={vcd}"],
               folder / f"{name}.log", logic.CASE_SECONDS, what=f"logic case {name}")
    if not re.search(rf"^result {name} failures=0 ", text, re.M):
        raise BenchError(f"logic case {name} did not pass, so its activity is no ordinary lock")
    return vcd


def signoff_sdc():
    """The port-budget helper that ships with signoff, which the SDC sources."""
    program = shutil.which("signoff")
    if not program:
        raise BenchError("signoff is not installed")
    helper = pathlib.Path(program).resolve().parent.parent / "sdc.tcl"
    if not helper.is_file():
        raise BenchError(f"no {helper}")
    return helper


def session(folder, results, library, mode, activity=None):
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIB=str(library),
                       FLOW_MODE=mode, TOMVARA_ROOT=str(ROOT), SIGNOFF_SDC=str(signoff_sdc()))
    if activity:
        environment["FLOW_ACTIVITY"] = str(activity)
    stem = f"{mode}_{library.stem.split('__')[-1]}"
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                str(ROOT / "benches" / "flow" / "sta.tcl")],
               folder / f"{stem}.log", SESSION_SECONDS, environment, what=f"openroad {stem}")


def main():
    started = time.monotonic()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    results = work / "results" / "sky130hd" / "tomvara_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "tomvara_ctrl" / "base"

    # FLOW
    # Signoff starts this bench last, as the other runs end, so the flow takes two threads.
    threads = {"FLOW_THREADS": os.environ.get("FLOW_THREADS", "2")}
    run([str(ROOT / "flow" / "run.sh"), str(work)], folder / "flow.log", FLOW_SECONDS, os.environ | threads,
        what="flow")
    violations = route_violations((logs / "5_2_route.log").read_text())

    # SLACK, ONE CORNER A SESSION
    by_corner = {}
    for corner, name in CORNERS.items():
        figures = timing_figures(session(folder, results, LIB_DIR / name, "timing"))
        by_corner[corner] = figures
        print(f"{corner}: setup {figures['setup_slack']:.3f} ns, hold {figures['hold_slack']:.3f} ns",
              file=sys.stderr)
    violations += int(figures["antenna_violations"])

    # POWER AT TYPICAL
    vcd = waveform(folder)
    activity = folder / "activity.tcl"
    activity.write_text(activity_tcl(vcd_activity(vcd.read_text(), "logic_tb.dut")))
    text = session(folder, results, LIB_DIR / TYPICAL, "power", activity)
    annotation(text, "inputs")
    done, total = annotation(text, "registers", spare=REGISTERS_UNANNOTATED)
    for line in re.findall(r"^not annotated: .*$", text, re.M):
        print(line, file=sys.stderr)
    power = total_power_w(text)
    block = session_figures(text)
    for name in ("cells", "cell_area_um2", "die_area_um2"):
        if name not in block:
            raise BenchError(f"no {name} in the power session")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(by_corner, 'setup_slack'):.4f}")
    print(f"hold_slack_ns = {worst(by_corner, 'hold_slack'):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cells = {int(block['cells'])}")
    print(f"area_um2 = {block['die_area_um2']:.1f}")
    print(f"cell_area_um2 = {block['cell_area_um2']:.1f}")
    print(f"bench flow: wall time {time.monotonic() - started:.0f} s, cpu time {spice.cpu_seconds():.0f} s",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, StopIteration) as error:
        sys.exit(f"flow: {error}")
