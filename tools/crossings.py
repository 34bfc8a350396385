"""Every block deck and row bench once at each crossing and vertex of the corners, recorded as tables."""
import argparse
import concurrent.futures
import contextlib
import datetime
import hashlib
import os
import pathlib
import re
import signal
import subprocess
import sys
import tempfile
import threading
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import corners, spice  # noqa: E402

ROW_BENCHES = ["gm", "duty", "vco", "cycles", "loop"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
TIMEOUT = 3600
# The loop bench runs two ngspice fits side by side, so it takes two slots.
SLOTS = {"loop": 2}

# EXPECTATIONS OUTSIDE THE LOCKED ROWS
# Only what the specification, the architecture or the design review states for
# a figure outside the locked rows is judged here; every other figure is
# recorded as printed.
EXPECT = {
    "pump_off": {"vp_move_mv": (None, 5), "vi_move_mv": (None, 5)},
    "cp": {"mismatch_worst_pct": (None, 5)},
    "cml_div2": {"out_ghz": (1.99, 2.01)},
    "tspc_div8": {"ratio": (7.99, 8.01)},
    "tspc_half": {"ratio": (1.99, 2.01)},
    # the window on vosc: the pumps' sinks hold to 0.2 V, the tuning curve folds above 1.0 V
    "vi_mon": {"trip_low_mv": (200, None), "trip_high_mv": (None, 1000)},
    "varactor": {"bank_step_min_ff": (0, None)},
    # duty trim codes 0 to 31, at least 4 from either end
    "duty": {"code_chop_low": (4, 27), "code_chop_high": (4, 27), "code": (4, 27)},
}
# Row bench figures that show the state of the cells in the record
STATE = [("vco", "fmin_ghz"), ("vco", "fmax_ghz"), ("vco", "overlap_min_mhz"), ("gm", "ratio_min"),
         ("duty", "trimmed_pct"), ("duty", "code"), ("loop", "hold_error_ps"), ("cycles", "count_error"),
         ("cycles", "sign_errors"), ("cycles", "warm_error_mhz")]
# Lines a block deck echoes when a measurement fails ("lf bench: ..."); ngspice's
# own notes on gmin or source stepping are not failures of the deck.
DECK_FAILURES = re.compile(r"^[a-z_0-9 ]+ bench: |^no oscillation$", re.I)
DECK_ERRORS = re.compile(r"\berror\b|\babort|timestep too small|singular matrix", re.I)

# CPU minutes a run takes, for the order of the runs and the estimate; a block
# deck not listed takes about half a minute. The vco, gm, duty and tspc_half
# figures are this tool's or the bench's own CPU time at one vertex or crossing.
MINUTES = {"loop": 7, "cycles": 7, "vco": 10.7, "gm": 0.25, "duty": 1.0, "duty_det": 6, "pump_off": 4.5,
           "static_offset": 2, "pfd": 1.2, "tspc_half": 0.05}
DECK_MINUTES = 0.5


class CrossingError(RuntimeError):
    pass


# CORNERS

def corner_table():
    """Crossings then vertices, each with its kind."""
    table = {name: dict(entry, kind="crossing") for name, entry in corners.crossings().items()}
    table.update((name, dict(entry, kind="vertex")) for name, entry in corners.vertices().items())
    return table


def pick_corners(names, table):
    """Corner names in the table's order; `crossings` and `vertices` stand for their group."""
    if not names:
        return list(table)
    groups = {"crossings": "crossing", "vertices": "vertex"}
    wanted = set()
    for name in names:
        if name in groups:
            wanted.update(key for key, entry in table.items() if entry["kind"] == groups[name])
        elif name in table:
            wanted.add(name)
        else:
            raise CrossingError(f"unknown corner {name!r}: expected crossings, vertices or one of "
                                f"{', '.join(table)}")
    return [name for name in table if name in wanted]


def block_decks():
    return sorted(path.stem for path in (ROOT / "benches").glob("*.sp"))


def minutes(bench):
    return MINUTES.get(bench, DECK_MINUTES)


def priority(job):
    """Quick decks first, then the row benches, then the long decks, so that a run
    stopped early still holds most of the record."""
    bench, corner = job
    if bench in ROW_BENCHES:
        return (1, ROW_BENCHES.index(bench), corner)
    return (0 if minutes(bench) <= 1 else 2, minutes(bench), bench, corner)


def estimate(benches, names, processes):
    """CPU minutes of the sweep and its wall minutes on PROCESSES, from MINUTES."""
    cpu = sum(minutes(bench) for bench in benches) * len(names)
    longest = max((minutes(bench) for bench in benches), default=0)
    return cpu, max(cpu / processes, longest)


# FIGURES AND LIMITS

def parse_figures(text):
    """Figures printed as `name = number`; a repeated or non-numeric figure is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as exc:
            raise CrossingError(f"figure {name} is not a number: {value!r}") from exc
        if number != number or number in (float("inf"), float("-inf")):
            raise CrossingError(f"figure {name} is not finite: {value!r}")
        if name in figures and figures[name] != number:
            raise CrossingError(f"figure {name} printed twice with different values")
        figures[name] = number
    return figures


def spec_rows(limits=corners.LIMITS):
    """The locked rows that a row bench prints, keyed by bench."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    rows = {}
    for row in table.get("spec", []):
        bench, _, name = row["figure"].partition(".")
        if bench in ROW_BENCHES:
            for key in ("min", "max"):
                if key in row and not isinstance(row[key], (int, float)):
                    raise CrossingError(f"row {row['name']}: {key} is not a number: {row[key]!r}")
            rows.setdefault(bench, []).append(row)
    missing = [bench for bench in ROW_BENCHES if bench not in rows]
    if missing:
        raise CrossingError(f"{limits}: no locked row for {', '.join(missing)}")
    return rows


def bound(value, vdd):
    if isinstance(value, str):
        match = re.fullmatch(r"vdd-(\d+(?:\.\d+)?)", value)
        if not match:
            raise CrossingError(f"unreadable bound {value!r}")
        return 1e3 * vdd - float(match.group(1))
    return value


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    return " ".join(part for part in (f"min {low:g}" if low is not None else "",
                                      f"max {high:g}" if high is not None else "") if part)


def pending_rows(path=ROOT / "signoff" / "pending"):
    """Rows that signoff/pending lists as not yet met or not yet built."""
    if not path.exists():
        return set()
    keys = (line.split()[0] for line in path.read_text().splitlines() if line.strip())
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def judge_rows(bench, figures, rows, pending=frozenset()):
    """One verdict per locked row: pass, fail, stretch, pending, or sign-off corners only."""
    verdicts = []
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        limit = limit_text(row.get("min"), row.get("max"))
        if "samples" in row or row.get("corners"):
            verdict = "sign-off corners only"
        elif name not in figures:
            verdict = "pending (no figure)" if row["name"] in pending else "fail (no figure)"
        elif row.get("stretch"):
            verdict = "stretch"
        else:
            verdict = "pass" if within(figures[name], row.get("min"), row.get("max")) else "fail"
        verdicts.append((row["name"], name, figures.get(name), limit or "reported", verdict))
    return verdicts


def judge_deck(bench, figures, vdd):
    verdicts = []
    for name, (low, high) in EXPECT.get(bench, {}).items():
        low, high = bound(low, vdd), bound(high, vdd)
        limit = limit_text(low, high)
        if name not in figures:
            verdicts.append((name, None, limit, "fail (no figure)"))
        else:
            verdicts.append((name, figures[name], limit,
                             "pass" if within(figures[name], low, high) else "fail"))
    return verdicts


def margin(value, low, high):
    """Distance inside the nearer bound; negative outside."""
    sides = [value - low if low is not None else None, high - value if high is not None else None]
    sides = [side for side in sides if side is not None]
    if not sides:
        raise CrossingError("a row without a bound has no worst case")
    return min(sides)


def worst(values):
    """The (corner, value, low, high) with the least margin to its bounds; the first of a tie."""
    if not values:
        raise CrossingError("no figure to pick a worst from")
    return min(values, key=lambda item: margin(*item[1:]))


# RUNS

def command(bench, corner):
    if bench in ROW_BENCHES:
        return [sys.executable, f"benches/{bench}.py"], dict(os.environ, TOMVARA_CORNER=corner)
    return ["make", "--no-print-directory", f"CORNER={corner}", bench], dict(os.environ)


class Slots:
    """At most COUNT ngspice runs at once, counting each bench's own."""

    def __init__(self, count):
        self.count = count
        self.free = threading.Semaphore(count)
        self.wide = threading.Lock()

    def __call__(self, bench, corner):
        need = min(SLOTS.get(bench, 1), self.count)
        with self.wide if need > 1 else contextlib.nullcontext():
            for _ in range(need):
                self.free.acquire()
        try:
            return run(bench, corner)
        finally:
            for _ in range(need):
                self.free.release()


def execute(arguments, environment, timeout=TIMEOUT):
    """Exit code, stdout, stderr and CPU seconds of one run and its waited-for children.

    The run is reaped with wait4 so that its own CPU time is read, which the
    children's total of this process can't give while other runs go on beside it.
    """
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(arguments, cwd=ROOT, env=environment, stdout=out, stderr=err,
                                   text=True, start_new_session=True)
        expired = threading.Event()

        def stop():
            expired.set()
            with contextlib.suppress(ProcessLookupError):
                os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return (None if expired.is_set() else process.returncode, out.read(), err.read(),
                usage.ru_utime + usage.ru_stime)


def error_line(bench, code, stdout, stderr, log):
    """The line that says why a run failed."""
    if code is None:
        return f"timed out after {TIMEOUT} s"
    if bench in ROW_BENCHES:
        lines = [line.strip() for line in stderr.splitlines() if line.strip()]
        return f"exit {code}: {lines[-1][:160] if lines else 'no output'}"
    for line in log.splitlines():
        if DECK_ERRORS.search(line):
            return f"exit {code}: {line.strip()[:160]}"
    lines = [line.strip() for line in (stdout + "\n" + stderr).splitlines()
             if line.strip() and not line.startswith("make")]
    return f"exit {code}: {lines[-1][:160] if lines else 'no output'}"


def run(bench, corner):
    log = ROOT / "build" / "blocks" / corner / bench / f"{bench}.log"
    if bench not in ROW_BENCHES:
        # an earlier run's log must not stand in for this one
        log.unlink(missing_ok=True)
    code, stdout, stderr, cpu = execute(*command(bench, corner))
    log_text = "" if bench in ROW_BENCHES or not log.exists() else log.read_text(errors="replace")
    return entry_of(bench, corner, code, stdout, stderr, log_text, cpu)


def entry_of(bench, corner, code, stdout, stderr, log_text, cpu):
    """A run's record entry from its exit code and output; a block deck's figures are in its log."""
    output = stdout if bench in ROW_BENCHES else log_text
    entry = {"bench": bench, "corner": corner, "figures": {}, "error": None, "cpu_s": cpu}
    try:
        entry["figures"] = parse_figures(output)
    except CrossingError as exc:
        entry["error"] = str(exc)
    if code != 0:
        entry["error"] = error_line(bench, code, stdout, stderr, log_text)
    elif not entry["figures"] and not entry["error"]:
        entry["error"] = "no figures printed"
    failure = reported_failure(output)
    if failure and not entry["error"]:
        entry["error"] = failure[:160]
    return entry


def reported_failure(text):
    """The first line in which a bench reports a failed measurement, or None."""
    for line in text.splitlines():
        if DECK_FAILURES.search(line.strip()):
            return line.strip()
    return None


def verdicts(entry, rows, vdd, pending=None):
    """Rows of the record for one run, and whether it passed."""
    bench, figures = entry["bench"], entry["figures"]
    pending = pending_rows() if pending is None else pending
    table = []
    if bench in ROW_BENCHES:
        table = list(judge_rows(bench, figures, rows.get(bench, []), pending))
    table += [("", name, value, limit, verdict) for name, value, limit, verdict in judge_deck(bench, figures, vdd)]
    judged = {name for _, name, _, _, _ in table}
    table += [("", name, value, "", "recorded") for name, value in figures.items() if name not in judged]
    passed = entry["error"] is None and all(not verdict.startswith("fail") for *_, verdict in table)
    return table, passed


def status(entry, rows, vdd, pending=None):
    """met, missed (each failing row with its figure) or failed (the error line)."""
    if entry["error"]:
        return "failed", entry["error"]
    table, _ = verdicts(entry, rows, vdd, pending)
    misses = [f"{row or name} {'no figure' if value is None else number(value)} ({limit})"
              for row, name, value, limit, verdict in table if verdict.startswith("fail")]
    if misses:
        return "missed", ", ".join(misses)
    return "met", ""


# RECORD

def revision():
    """The commit the runs start on, with any uncommitted change to what they simulate."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "tomvara", "signoff",
                                  "layout", "Makefile"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"the commit can't be read: {error}") from error
    return head, sorted(line[3:] for line in changed if line.strip())


def cell_hashes():
    lines = ["| Cell | SHA-256 (first 12) |", "|---|---|"]
    for path in sorted((ROOT / "cells").glob("*.spice")):
        lines.append(f"| `{path.name}` | {hashlib.sha256(path.read_bytes()).hexdigest()[:12]} |")
    return lines


def number(value):
    return "" if value is None else f"{value:.4g}"


def cell(text):
    return text.replace("|", "/")


def worst_rows(entries, rows, table):
    """Each judged row's worst figure over the corners that gave one."""
    found = {}
    for entry in entries:
        vdd = table[entry["corner"]]["vdd"]
        if entry["bench"] in ROW_BENCHES:
            for row in rows.get(entry["bench"], []):
                name = row["figure"].split(".", 1)[1]
                if row.get("stretch") or "samples" in row or row.get("corners") or name not in entry["figures"]:
                    continue
                key = (entry["bench"], row["name"], name, limit_text(row.get("min"), row.get("max")))
                found.setdefault(key, []).append((entry["corner"], entry["figures"][name],
                                                  row.get("min"), row.get("max")))
        for name, (low, high) in EXPECT.get(entry["bench"], {}).items():
            if name in entry["figures"]:
                key = (entry["bench"], "", name, " ".join(
                    part for part in (f"min {low}" if low is not None else "",
                                      f"max {high}" if high is not None else "") if part))
                found.setdefault(key, []).append((entry["corner"], entry["figures"][name],
                                                  bound(low, vdd), bound(high, vdd)))
    lines = []
    for (bench, row, name, limit), values in found.items():
        corner, value, low, high = worst(values)
        lines.append(f"| `{bench}` | {row} | `{name}` | {limit} | {number(value)} | `{corner}` | "
                     f"{len(values)} | {'pass' if within(value, low, high) else 'fail'} |")
    return sorted(lines)


def record(entries, rows, path, started, jobs, names, start_revision, waiting=()):
    table = corner_table()
    pending = pending_rows()
    head, changed = start_revision
    text = ["# Crossings and vertices of the corners", "",
            "This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.",
            "",
            "`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `duty`, "
            "`loop` and `cycles` once at each crossing and at each vertex of the specification's range "
            "(tt, ss and ff with their own passives, 1.71 and 1.89 V, -40 and 125 C). Block decks simulate "
            "the schematics. The row benches simulate the tank's extraction (`build/extracted/vco_tank.spice`, "
            "capacitance only) with the spine resistors computed from the drawn geometry, and every other "
            "block with the top level's wire estimates. These corners are outside the sign-off corners, so "
            "they run outside CI.",
            "",
            "Row benches are judged against the specification's rows that apply at every corner. Rows held "
            "to the sign-off corners or to mismatch samples are shown but not judged here. Block decks and "
            "the duty bench's trim codes are judged on the figures the architecture or the design review "
            "gives a number for, and a deck fails on any measurement it reports as failed. A run that "
            "crashes, times out or prints no figure is a failure. Every other figure is recorded as printed.",
            "",
            f"The run started {started} on commit `{head}`"
            + (f" with uncommitted changes in {', '.join(f'`{c}`' for c in changed)}" if changed else "")
            + f" and ran at most {jobs} ngspice {'process' if jobs == 1 else 'processes'} at once. "
            "CPU time is user plus system time of "
            "each run and its ngspice children.",
            ""]
    if waiting:
        text += ["The record is rewritten after every run. When this copy was written these runs had "
                 "not finished: " + ", ".join(f"`{bench}` at `{name}`" for bench, name in waiting) + ".",
                 ""]
    text += ["| Corner | Kind | Process | Supply (V) | Junction (C) | Resistors | Capacitors |",
             "|---|---|---|---|---|---|---|"]
    for name in names:
        corner = table[name]
        text.append(f"| `{name}` | {corner['kind']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                    f"{corner['res']} | {corner['cap']} |")

    summary = {}
    text += ["", "## Summary", "", "| Corner | Met | Missed | Failed | CPU (min) |", "|---|---|---|---|---|"]
    for name in names:
        own = [entry for entry in entries if entry["corner"] == name]
        if not own:
            continue
        states = [status(entry, rows, table[name]["vdd"], pending)[0] for entry in own]
        summary[name] = [entry["bench"] for entry, state in zip(own, states) if state != "met"]
        text.append(f"| `{name}` | {states.count('met')} | {states.count('missed')} | {states.count('failed')} | "
                    f"{sum(entry['cpu_s'] for entry in own) / 60:.1f} |")

    misses = []
    for name in names:
        for entry in sorted((entry for entry in entries if entry["corner"] == name), key=lambda e: e["bench"]):
            state, detail = status(entry, rows, table[name]["vdd"], pending)
            if state != "met":
                misses.append(f"| `{name}` | `{entry['bench']}` | {state} | {cell(detail)} | {entry['cpu_s']:.0f} |")
    text += ["", "## Runs not met", ""]
    if misses:
        text += ["Every run that missed a row (with the row, its figure and limit) or failed (with its error "
                 "line).", "", "| Corner | Bench | Status | Detail | CPU (s) |", "|---|---|---|---|---|"] + misses
    else:
        text.append("Every run met its rows.")

    text += ["", "## Worst case of each judged row", "",
             "The figure with the least margin to its limit over the corners that printed it.", "",
             "| Bench | Row | Figure | Limit | Worst | Corner | Corners | Verdict |",
             "|---|---|---|---|---|---|---|---|"] + worst_rows(entries, rows, table)

    text += ["", "## Row benches", "",
             "The cells' state at the time of the run shows in the row benches' figures at each corner "
             "(a blank is a run that gave no figure).", "",
             "| Corner | " + " | ".join(f"`{bench}.{name}`" for bench, name in STATE) + " |",
             "|---|" + "---|" * len(STATE)]
    for name in names:
        found = {(entry["bench"], figure): value for entry in entries if entry["corner"] == name
                 for figure, value in entry["figures"].items()}
        if any(entry["corner"] == name for entry in entries):
            text.append(f"| `{name}` | " + " | ".join(number(found.get(key)) for key in STATE) + " |")

    for name in names:
        own = sorted((entry for entry in entries if entry["corner"] == name),
                     key=lambda entry: (entry["bench"] not in ROW_BENCHES, entry["bench"]))
        if not own:
            continue
        text += ["", f"## {name}", "", "| Bench | Row | Figure | Value | Limit | Verdict |",
                 "|---|---|---|---|---|---|"]
        for entry in own:
            rows_of, _ = verdicts(entry, rows, table[name]["vdd"], pending)
            if entry["error"]:
                text.append(f"| `{entry['bench']}` | | | | | fail: {cell(entry['error'])} |")
            for row, figure_name, value, limit, verdict in rows_of:
                text.append(f"| `{entry['bench']}` | {row} | `{figure_name}` | {number(value)} | "
                            f"{limit} | {verdict} |")
    text += ["", "## Cell state", "", f"The cells at the start of the run, commit `{head}`.", ""] + cell_hashes()
    pathlib.Path(path).write_text("\n".join(text) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="*", help="block decks or row benches (default: all)")
    parser.add_argument("--corners", nargs="*",
                        help="corner names, or crossings or vertices for a group (default: all)")
    parser.add_argument("--record", default=str(ROOT / "build" / "crossings.md"))
    parser.add_argument("--jobs", type=int, default=spice.workers(),
                        help="ngspice runs at once (default: the usable CPUs)")
    parser.add_argument("--estimate", action="store_true", help="print the CPU estimate and run nothing")
    arguments = parser.parse_args(argv)

    table = corner_table()
    try:
        names = pick_corners(arguments.corners, table)
    except CrossingError as error:
        raise SystemExit(f"crossings: {error}")
    benches = arguments.benches or ROW_BENCHES + block_decks()
    for bench in benches:
        if bench not in ROW_BENCHES and bench not in block_decks():
            raise SystemExit(f"crossings: unknown bench {bench!r}")
    if not 1 <= arguments.jobs <= spice.workers():
        raise SystemExit(f"crossings: at most {spice.workers()} ngspice runs at once, the usable CPUs")

    cpu, wall = estimate(benches, names, arguments.jobs)
    print(f"benches {len(benches)}, corners {len(names)}: about {cpu:.0f} CPU minutes, "
          f"{wall:.0f} minutes of wall time at {arguments.jobs} at once")
    if arguments.estimate:
        return 0

    rows = spec_rows()
    start_revision = revision()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    order = sorted(((bench, name) for name in names for bench in benches), key=priority)
    entries = []
    slots = Slots(arguments.jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(slots, bench, name): (bench, name) for bench, name in order}
        waiting = list(order)
        for future in concurrent.futures.as_completed(futures):
            entry = future.result()
            entries.append(entry)
            waiting.remove(futures[future])
            state, detail = status(entry, rows, table[entry["corner"]]["vdd"])
            print(f"{entry['corner']:13s} {entry['bench']:14s} {state:7s} {entry['cpu_s']:6.0f} s"
                  + (f"  {detail}" if detail else ""), flush=True)
            record(entries, rows, arguments.record, started, arguments.jobs, names, start_revision, waiting)
    summary = record(entries, rows, arguments.record, started, arguments.jobs, names, start_revision)
    print(f"record written to {arguments.record}")
    return 1 if any(summary.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
