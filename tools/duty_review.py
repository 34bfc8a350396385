"""The duty bench on a patched copy of the cells, at each corner, recorded as a table."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import corners, spice  # noqa: E402

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
SHOWN = ["untrimmed_pct", "code_chop_low", "code_chop_high", "code", "trimmed_pct", "polarity_errors"]
LIMITS = (48.0, 52.0)
TOOLS = pathlib.Path("tools")

# DESIGN REVIEW CASE R8
# A +30 mV comparator offset with the divider skewed 2 % each way at tt.
CASES = {
    "offset and skew low": [TOOLS / "duty_review_offset.patch", TOOLS / "duty_review_skew_low.patch"],
    "offset and skew high": [TOOLS / "duty_review_offset.patch", TOOLS / "duty_review_skew_high.patch"],
}


def prepare(patches, corner, folder):
    """Header, .spiceinit and the netlist of the patched cells in FOLDER."""
    copy = folder / "copy"
    copy.mkdir(parents=True, exist_ok=True)
    (copy / "cells").mkdir(exist_ok=True)
    for path in spice.leaf_cells():
        (copy / "cells" / path.name).write_text(path.read_text())
    for patch in patches:
        result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch.resolve())], cwd=copy,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise spice.SimulationError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    table = corners.write_header(folder / "header.spice", corner)
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n"
                                                for path in sorted((copy / "cells").glob("*.spice"))))
    (folder / ".spiceinit").write_text(corners.SPICEINIT)
    return table


def run(patches, corner, folder):
    """Figures of benches/duty.py on the patched cells at CORNER, without mismatch."""
    table = prepare(patches, corner, folder)
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(table["vdd"]),
                       SIGNOFF_TEMP=str(table["temp"]), SIGNOFF_PROCESS=table["process"], SIGNOFF_SEED="")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "duty.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=1800)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"{corner}: the bench failed: {result.stderr.strip()[-400:]}")
    figures = dict(match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match)
    missing = [name for name in SHOWN if name not in figures]
    if missing:
        raise spice.SimulationError(f"{corner}: the bench printed no {', '.join(missing)}")
    return {name: float(figures[name]) for name in SHOWN}


def table(results):
    lines = ["| Corner | Untrimmed (%) | Code, chop low | Code, chop high | Code | Trimmed (%) | "
             "Polarity errors | Within 48 to 52 % |", "|---|---|---|---|---|---|---|---|"]
    failed = False
    for name, figures in results.items():
        inside = LIMITS[0] <= figures["trimmed_pct"] <= LIMITS[1]
        failed |= not inside
        lines.append(f"| {name} | {figures['untrimmed_pct']:.2f} | {figures['code_chop_low']:.0f} | "
                     f"{figures['code_chop_high']:.0f} | {figures['code']:.0f} | {figures['trimmed_pct']:.2f} | "
                     f"{figures['polarity_errors']:.0f} | {'yes' if inside else 'no'} |")
    return "\n".join(lines) + "\n", failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("patches", nargs="*", type=pathlib.Path, help="one case of these patches, "
                        "in place of the design review's")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--processes", type=int, default=3)
    parser.add_argument("--record", type=pathlib.Path, help="markdown file for the tables")
    arguments = parser.parse_args()

    cases = {"patched": arguments.patches} if arguments.patches else CASES
    names = arguments.corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.processes) as pool:
        jobs = {(case, name): pool.submit(run, patches, name,
                                          ROOT / "build" / "run" / "duty_review" / case.replace(" ", "_") / name)
                for case, patches in cases.items() for name in names}
        results = {key: job.result() for key, job in jobs.items()}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    used = sorted({str(patch) for patches in cases.values() for patch in patches})
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches/duty.py", "tomvara/duty.py"]
                           + used, cwd=ROOT, capture_output=True, text=True).stdout.strip()
    source = f"commit {commit}" + (" with local changes" if dirty else "")
    text = ""
    failed = False
    for case, patches in cases.items():
        rows, missed = table({name: results[(case, name)] for name in names})
        failed |= missed
        listed = " and ".join(f"`{patch}`" for patch in patches)
        text += f"## {case.capitalize()}\n\nPatches {listed}.\n\n{rows}\n"
    text += ("A decision whose clock lies within the planted offset of 50 % reads the offset's side in one "
             "chop state, so the copy's polarity errors are expected. The two chop states cancel them.\n")
    print(text)
    if arguments.record:
        arguments.record.write_text(
            "# Duty bench on patched copies\n\n"
            "Written by `tools/duty_review.py` (`make duty-review`) from the bench `duty`, run without "
            f"mismatch on copies of the cells with the patches below applied, at {source}.\n\n" + text)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError) as error:
        sys.exit(f"duty_review: {error}")
