#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import spice  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "reset" / "reset_tb.sv"]
RESULT = re.compile(r"^reset undriven=(\d) unknown=(\d+) state=(\d+)$", re.M)
RUN_SECONDS = 120           # guard against a hung simulator; the test bounds its own cycles


def main():
    started = time.monotonic()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(p) for p in SOURCES],
                           capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit(f"reset: iverilog failed\n{build.stdout}{build.stderr}")

    unknown = 0
    for undriven in (0, 1):
        result = subprocess.run(["vvp", "-n", str(binary), f"+undriven={undriven}"],
                                capture_output=True, text=True, timeout=RUN_SECONDS)
        log = result.stdout + result.stderr
        (folder / f"reset_{undriven}.log").write_text(log)
        found = [m for m in RESULT.finditer(log) if int(m.group(1)) == undriven]
        if result.returncode != 0 or len(found) != 1:
            sys.exit(f"reset: vvp exited {result.returncode} without its result line")
        unknown += int(found[0].group(2))
        inputs = "fb_half and duty_hi floating" if undriven else "every input driven"
        print(f"reset with {inputs}: {found[0].group(2)} unknown output bits, state {found[0].group(3)}",
              file=sys.stderr)
    print(f"unknown_outputs = {unknown}")
    print(f"bench reset: wall time {time.monotonic() - started:.0f} s, cpu time {spice.cpu_seconds():.0f} s",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"reset: {error}")
