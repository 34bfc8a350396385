"""Every block deck and row bench once at each crossing of the corners, recorded as a table."""
import argparse
import concurrent.futures
import contextlib
import datetime
import hashlib
import os
import pathlib
import re
import subprocess
import sys
import threading
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import corners  # noqa: E402

ROW_BENCHES = ["gm", "cycles", "loop", "vco"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
TIMEOUT = 3600
PROCESSES = 2                   # ngspice runs at once by default
MAX_PROCESSES = os.cpu_count() or 1
# The loop bench runs two ngspice fits side by side, so it takes every slot.
SLOTS = {"loop": 2}

# BLOCK DECK EXPECTATIONS
# Only what the specification, the architecture or the design review states for
# a block deck is judged here; every other figure is recorded as printed.
EXPECT = {
    "pump_off": {"vp_move_mv": (None, 5), "vi_move_mv": (None, 5)},
    "cp": {"mismatch_worst_pct": (None, 5)},
    "cml_div2": {"out_ghz": (1.99, 2.01)},
    "tspc_div8": {"ratio": (7.99, 8.01)},
    "tspc_half": {"ratio": (1.99, 2.01)},
    "vi_mon": {"trip_low_mv": (400, None), "trip_high_mv": (None, "vdd-400")},
    "varactor": {"bank_step_min_ff": (0, None)},
}
# Row bench figures that show the state of the cells in the record
STATE = [("vco", "fmin_ghz"), ("vco", "fmax_ghz"), ("vco", "overlap_min_mhz"), ("gm", "ratio_min"),
         ("loop", "hold_error_ps"), ("cycles", "count_error"), ("cycles", "sign_errors"),
         ("cycles", "warm_error_mhz")]
# Lines a block deck echoes when a measurement fails ("lf bench: ..."); ngspice's
# own notes on gmin or source stepping are not failures of the deck.
DECK_FAILURES = re.compile(r"^[a-z_0-9 ]+ bench: |^no oscillation$", re.I)


# Minutes a run takes at tt with one ngspice process, for the order of the runs
MINUTES = {"loop": 7, "cycles": 7, "vco": 6, "gm": 0.5, "duty_det": 6, "pump_off": 4.5,
           "static_offset": 2, "pfd": 1.2}


def priority(job):
    """Quick decks first, then the row benches, then the long decks, so that a run
    stopped early still holds most of the record."""
    bench, crossing = job
    minutes = MINUTES.get(bench, 0.5)
    if bench in ROW_BENCHES:
        return (1, ROW_BENCHES.index(bench), crossing)
    return (0 if minutes <= 1 else 2, minutes, bench, crossing)


class CrossingError(RuntimeError):
    pass


def block_decks():
    return sorted(path.stem for path in (ROOT / "benches").glob("*.sp"))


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
            rows.setdefault(bench, []).append(row)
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


def pending_rows(path=ROOT / "signoff" / "pending"):
    """Rows that signoff/pending lists as not yet met or not yet built."""
    if not path.exists():
        return set()
    keys = (line.split()[0] for line in path.read_text().splitlines() if line.strip())
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def judge_rows(bench, figures, rows, pending=frozenset()):
    """One verdict per locked row: pass, fail, stretch, pending, or not judged at a crossing."""
    verdicts = []
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        limit = " ".join(part for part in (
            f"min {row['min']:g}" if "min" in row else "", f"max {row['max']:g}" if "max" in row else "")
            if part)
        if "samples" in row or row.get("corners"):
            verdict = "not at crossings"
        elif name not in figures:
            verdict = "pending (no figure)" if row["name"] in pending else "fail (no figure)"
        elif row.get("stretch"):
            verdict = "stretch"
        else:
            verdict = "pass" if within(figures[name], row.get("min"), row.get("max")) else "fail"
        verdicts.append((row["name"], name, figures.get(name), limit or "reported", verdict))
    return verdicts


def judge_deck(deck, figures, vdd):
    verdicts = []
    for name, (low, high) in EXPECT.get(deck, {}).items():
        low, high = bound(low, vdd), bound(high, vdd)
        limit = " ".join(part for part in (
            f"min {low:g}" if low is not None else "", f"max {high:g}" if high is not None else "")
            if part)
        if name not in figures:
            verdicts.append((name, None, limit, "fail (no figure)"))
        else:
            verdicts.append((name, figures[name], limit,
                             "pass" if within(figures[name], low, high) else "fail"))
    return verdicts


# RUNS

def command(bench, crossing):
    if bench in ROW_BENCHES:
        return [sys.executable, f"benches/{bench}.py"], dict(os.environ, TOMVARA_CORNER=crossing)
    return ["make", "--no-print-directory", f"CORNER={crossing}", bench], dict(os.environ)


class Slots:
    """At most PROCESSES ngspice runs at once, counting each bench's own."""

    def __init__(self, count=PROCESSES):
        self.count = count
        self.free = threading.Semaphore(count)
        self.wide = threading.Lock()

    def __call__(self, bench, crossing):
        need = min(SLOTS.get(bench, 1), self.count)
        with self.wide if need > 1 else contextlib.nullcontext():
            for _ in range(need):
                self.free.acquire()
        try:
            return run(bench, crossing)
        finally:
            for _ in range(need):
                self.free.release()


def run(bench, crossing):
    arguments, environment = command(bench, crossing)
    try:
        result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return {"bench": bench, "crossing": crossing, "error": f"timed out after {TIMEOUT} s",
                "figures": {}}
    output = result.stdout
    if bench not in ROW_BENCHES:
        # a block deck's figures and failure lines are in its own log
        log = ROOT / "build" / "blocks" / crossing / bench / f"{bench}.log"
        output = log.read_text(errors="replace") if log.exists() else ""
    entry = {"bench": bench, "crossing": crossing, "figures": {}, "error": None}
    try:
        entry["figures"] = parse_figures(output)
    except CrossingError as exc:
        entry["error"] = str(exc)
    if result.returncode != 0:
        last = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:] or ["no output"]
        entry["error"] = f"exit {result.returncode}: {last[0][:160]}"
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


def verdicts(entry, rows, vdd):
    """Rows of the record for one run, and whether it passed."""
    bench, figures = entry["bench"], entry["figures"]
    if bench in ROW_BENCHES:
        table = [(row, name, value, limit, verdict) for row, name, value, limit, verdict
                 in judge_rows(bench, figures, rows.get(bench, []), pending_rows())]
        judged = {name for _, name, _, _, _ in table}
        table += [("", name, value, "", "recorded") for name, value in figures.items()
                  if name not in judged]
    else:
        table = [("", name, value, limit, verdict)
                 for name, value, limit, verdict in judge_deck(bench, figures, vdd)]
        judged = {name for _, name, _, _, _ in table}
        table += [("", name, value, "", "recorded") for name, value in figures.items()
                  if name not in judged]
    passed = entry["error"] is None and all(not verdict.startswith("fail") for *_, verdict in table)
    return table, passed


# RECORD

def cell_state():
    lines = []
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "cells"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        head, changed = "unknown", []
    changed = sorted(line[3:] for line in changed if line.strip())
    lines.append(f"The cells were those of commit `{head}`"
                 + (f", with uncommitted changes in {', '.join(f'`{c}`' for c in changed)}." if changed else "."))
    lines.append("")
    lines.append("| Cell | SHA-256 (first 12) |")
    lines.append("|---|---|")
    for path in sorted((ROOT / "cells").glob("*.spice")):
        lines.append(f"| `{path.name}` | {hashlib.sha256(path.read_bytes()).hexdigest()[:12]} |")
    return lines


def number(value):
    return "" if value is None else f"{value:.4g}"


def record(entries, rows, path, started, jobs, waiting=()):
    table = corners.crossings()
    text = ["# Crossings of the corners", "",
            "This file is written by `tools/crossings.py` (`make crossings`); edit the generator, not the file.",
            "",
            "`make crossings` runs each block deck of `benches/` and the row benches `vco`, `gm`, `loop` and "
            "`cycles` once at each crossing. Block decks simulate the schematics; the row benches simulate the "
            "tank's extraction (`build/extracted/vco_tank.spice`, capacitance only) with the spine resistors "
            "computed from the drawn geometry, and every other block with the top level's wire estimates. "
            "The crossings are "
            "outside the sign-off corners, so they run outside CI. Row benches are judged against the "
            "specification's rows that apply at every corner. Block decks are judged only on the figures "
            "the review or the architecture gives a number for, and fail on any measurement they report "
            "as failed. Every other figure is recorded as printed.",
            "",
            f"The run started {started} and ran at most {jobs} ngspice processes at once.",
            ""]
    if waiting:
        text += ["The record is rewritten after every run. When this copy was written these runs had "
                 "not finished: " + ", ".join(f"`{bench}` at `{name}`" for bench, name in waiting) + ".",
                 ""]
    text += [
            "| Crossing | Process | Supply (V) | Junction (C) | Resistors | Capacitors |",
            "|---|---|---|---|---|---|"]
    for name, corner in table.items():
        text.append(f"| `{name}` | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                    f"{corner['res']} | {corner['cap']} |")
    text += ["", "## Summary", "", "| Crossing | Passed | Failed | Failing runs |", "|---|---|---|---|"]
    summary = {}
    for name in table:
        own = [entry for entry in entries if entry["crossing"] == name]
        failing = [entry["bench"] for entry in own
                   if not verdicts(entry, rows, table[name]["vdd"])[1]]
        summary[name] = failing
        if own:
            text.append(f"| `{name}` | {len(own) - len(failing)} | {len(failing)} | "
                        f"{', '.join(f'`{bench}`' for bench in failing) or 'none'} |")
    text += ["", "## Row benches", "",
             "The cells' state at the time of the run shows in the row benches' figures at each crossing "
             "(a blank is a run that gave no figure).", "",
             "| Crossing | " + " | ".join(f"`{bench}.{name}`" for bench, name in STATE) + " |",
             "|---|" + "---|" * len(STATE)]
    for name in table:
        found = {(entry["bench"], figure): value for entry in entries if entry["crossing"] == name
                 for figure, value in entry["figures"].items()}
        if any(entry["crossing"] == name for entry in entries):
            text.append(f"| `{name}` | " + " | ".join(number(found.get(key)) for key in STATE) + " |")
    for name in table:
        own = sorted((entry for entry in entries if entry["crossing"] == name),
                     key=lambda entry: (entry["bench"] not in ROW_BENCHES, entry["bench"]))
        if not own:
            continue
        text += ["", f"## {name}", "", "| Bench | Row | Figure | Value | Limit | Verdict |",
                 "|---|---|---|---|---|---|"]
        for entry in own:
            rows_of, _ = verdicts(entry, rows, table[name]["vdd"])
            if entry["error"]:
                text.append(f"| `{entry['bench']}` | | | | | fail: {entry['error'].replace('|', '/')} |")
            for row, figure_name, value, limit, verdict in rows_of:
                text.append(f"| `{entry['bench']}` | {row} | `{figure_name}` | {number(value)} | "
                            f"{limit} | {verdict} |")
    text += ["", "## Cell state", ""] + cell_state()
    pathlib.Path(path).write_text("\n".join(text) + "\n")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="*", help="block decks or row benches (default: all)")
    parser.add_argument("--crossings", nargs="*", help="crossing names (default: all)")
    parser.add_argument("--record", default=str(ROOT / "build" / "crossings.md"))
    parser.add_argument("--jobs", type=int, default=PROCESSES)
    arguments = parser.parse_args(argv)
    known = corners.crossings()
    names = arguments.crossings or list(known)
    for name in names:
        if name not in known:
            raise SystemExit(f"crossings: unknown crossing {name!r}")
    benches = arguments.benches or ROW_BENCHES + block_decks()
    for bench in benches:
        if bench not in ROW_BENCHES and bench not in block_decks():
            raise SystemExit(f"crossings: unknown bench {bench!r}")
    if not 1 <= arguments.jobs <= MAX_PROCESSES:
        raise SystemExit(f"crossings: at most {MAX_PROCESSES} ngspice runs at once")
    rows = spec_rows()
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
            _, passed = verdicts(entry, rows, known[entry["crossing"]]["vdd"])
            print(f"{entry['crossing']:13s} {entry['bench']:14s} {'pass' if passed else 'FAIL'}"
                  + (f"  {entry['error']}" if entry["error"] else ""), flush=True)
            record(entries, rows, arguments.record, started, arguments.jobs, waiting)
    summary = record(entries, rows, arguments.record, started, arguments.jobs)
    print(f"record written to {arguments.record}")
    return 1 if any(summary.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
