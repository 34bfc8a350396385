"""Wall and CPU time of every bench run that a sign-off left in its folders, as a table."""
import argparse
import collections
import pathlib
import re
import sys

LINE = re.compile(r"^bench (?P<bench>\S+)(?: at (?P<corner>\S+?)(?: sample (?P<sample>\S+))?)?: "
                  r"wall time (?P<wall>\d+) s, cpu time (?P<cpu>\d+) s$")
FAULT = re.compile(r"/faults/([^/]+)/")


class CostError(RuntimeError):
    pass


def read_log(path):
    """Every timed bench line of one command.log: (bench, corner, sample, wall s, cpu s)."""
    runs = []
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            runs.append((match["bench"], match["corner"] or "", match["sample"] or "",
                         int(match["wall"]), int(match["cpu"])))
    return runs


def collect(folders):
    """Timed runs and the logs that hold none, from every command.log below FOLDERS.

    A run inside a fault's copy is put under that fault's name, and every
    other under the configuration's name.
    """
    runs, untimed = [], []
    for folder in folders:
        folder = pathlib.Path(folder)
        for path in sorted(folder.rglob("command.log")):
            found = read_log(path)
            if not found:
                untimed.append(path)
                continue
            fault = FAULT.search(path.as_posix())
            owner = f"fault {fault.group(1)}" if fault else folder.name
            runs += [(owner,) + run for run in found]
    return runs, untimed


def table(runs, untimed=()):
    if not runs:
        raise CostError("no bench logged its wall and CPU time")
    lines = ["| run | bench | corner | sample | wall s | cpu s |", "|---|---|---|---|---|---|"]
    for owner, bench, corner, sample, wall, cpu in sorted(runs):
        lines.append(f"| {owner} | {bench} | {corner} | {sample} | {wall} | {cpu} |")

    # TOTALS
    by_bench = collections.defaultdict(lambda: [0, 0])
    for owner, bench, _, _, _, cpu in runs:
        key = owner if owner.startswith("fault") else bench
        by_bench[key][0] += 1
        by_bench[key][1] += cpu
    lines += ["", "| bench or fault | runs | cpu minutes |", "|---|---|---|"]
    for key, (count, cpu) in sorted(by_bench.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {key} | {count} | {cpu / 60:.1f} |")
    total = sum(run[-1] for run in runs)
    lines.append(f"| total | {len(runs)} | {total / 60:.1f} |")
    lines += [f"no time logged: {path}" for path in untimed]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/tomvara")
    arguments = parser.parse_args()
    missing = [folder for folder in arguments.folders if not pathlib.Path(folder).is_dir()]
    if missing:
        sys.exit(f"ci_cost: no folder {', '.join(missing)}")
    try:
        print(table(*collect(arguments.folders)))
    except CostError as error:
        sys.exit(f"ci_cost: {error}")


if __name__ == "__main__":
    main()
