"""Supply power of each block of the whole transistor deck, over the cycles bench's ten counted cycles."""
import argparse
import csv
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tomvara import measure, spice  # noqa: E402
from tomvara.measure import MeasureError  # noqa: E402

# The regulator carries the tank and everything else on vosc (the bank's
# drivers and the filters' and monitor's dividers), so it counts as the oscillator.
GROUPS = {
    "bias": "bias", "ldo": "oscillator", "coil": "oscillator", "tail": "oscillator",
    "div1": "feedback dividers", "div2": "feedback dividers", "c2c1": "feedback dividers",
    "div8": "feedback dividers", "pfd": "PFD and pumps", "cpp": "PFD and pumps",
    "cpi": "PFD and pumps", "mon": "loop filters and monitor", "href": "logic clocks", "hfb": "logic clocks",
    "c2c2": "forwarded clock", "drv": "forwarded clock", "det": "forwarded clock",
}
# The split supply must carry the whole supply current, so any larger gap is a fault.
BALANCE = 1e-3


class PowerError(RuntimeError):
    pass


# SPLIT TOP LEVEL

def split_top(text, name="tomvara"):
    """The top level with each instance fed from vdd through its own zero-volt source.

    Returns the new text and the instance names in order. Any other element on
    vdd would carry current that no block is given, so it is refused.
    """
    lines = text.splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    header = re.compile(rf"^\.subckt\s+{name}\s", re.I)
    starts = [index for index, line in enumerate(joined) if header.match(line)]
    ends = [index for index, line in enumerate(joined) if re.match(rf"^\.ends\b", line, re.I)]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise PowerError(f"expected one subcircuit {name} with its .ends")
    start, end = starts[0], min(index for index in ends if index > starts[0])
    if "vdd" not in joined[start].split()[2:]:
        raise PowerError(f"subcircuit {name} has no vdd port")

    body, instances = [], []
    for line in joined[start + 1:end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or "vdd" not in tokens[1:]:
            body.append(line)
            continue
        if not tokens[0].lower().startswith("x"):
            raise PowerError(f"element {tokens[0]} sits on vdd and belongs to no block")
        instance = tokens[0][1:]
        tokens = [tokens[0]] + [f"vdd_{instance}" if token == "vdd" else token for token in tokens[1:]]
        body.append(" ".join(tokens))
        instances.append(instance)
    if not instances:
        raise PowerError(f"no instance of {name} is on vdd")
    sources = ["* SUPPLY SENSES"] + [f"vsense_{instance} vdd vdd_{instance} 0" for instance in instances]
    result = joined[:start + 1] + body + sources + joined[end:]
    return "\n".join(result) + "\n", instances


def sense_vectors(instances, top="xtop"):
    return [f"i(v.{top}.vsense_{instance})" for instance in instances]


# POWER

def block_powers(time, vdd, supply, currents, start, stop):
    """Mean power (W) of each block from its sense current, which flows into the block.

    SUPPLY is the main source's branch current. The blocks must add up to it.
    """
    total = measure.mean_power(time, vdd, -np.asarray(supply, dtype=float), start, stop)
    powers = [measure.mean_power(time, vdd, current, start, stop) for current in currents]
    if total <= 0:
        raise PowerError(f"the supply delivers {total * 1e3:.3g} mW")
    if abs(sum(powers) - total) > BALANCE * total:
        raise PowerError(f"the blocks add up to {sum(powers) * 1e3:.4g} mW against "
                         f"{total * 1e3:.4g} mW from the supply")
    return total, powers


def grouped(instances, powers):
    groups = {}
    for instance, power in zip(instances, powers):
        if instance not in GROUPS:
            raise PowerError(f"instance x{instance} belongs to no block group")
        groups[GROUPS[instance]] = groups.get(GROUPS[instance], 0.0) + power
    return groups


# RUN

def run(setup, bench):
    top, instances = split_top(spice.TOP.read_text())
    split_path = setup.dir / "tomvara_split.spice"
    split_path.write_text(top)
    vectors = sense_vectors(instances)

    def deck(fit, vi, data):
        text = bench.deck(setup, fit, vi, data)
        if any(text.count(line) != 1 for line in (f".include {spice.TOP}", "\nsave ", "\nwrdata ")):
            raise PowerError("the cycles deck no longer has one top-level include, save and wrdata line")
        text = text.replace(f".include {spice.TOP}", f".include {split_path}")
        blocks = data.replace(".dat", "_blocks.dat")
        text = text.replace("\nsave ", f"\nsave {' '.join(vectors)} ")
        return text.replace("\nwrdata ", f"\nwrdata {blocks} {' '.join(vectors)}\nwrdata ")

    def seeded(name, text):
        # vdd now touches only voltage sources, so KLU has no diagonal entry for its node set.
        return re.sub(r"^\.nodeset v\(vdd\)=\S+\n", "", spice.seeded(setup, name, text), flags=re.M)

    # same run and reference placement as the cycles bench
    fit = bench.operating.tuning_fit(setup)
    vi = bench.operating.vi_for(fit, setup, fit["target_hz"])
    placed = bench.echoed(spice.run(setup, "cycles", seeded("cycles", deck(fit, vi, "cycles.dat"))))

    time, waves = spice.read_wrdata(setup.dir / "cycles.dat", len(bench.VECTORS))
    wave = dict(zip(bench.VECTORS, waves))
    ref, supply = wave["v(xtop.xpfd.clock_ref)"], wave["i(vsup)"]
    block_time, currents = spice.read_wrdata(setup.dir / "cycles_blocks.dat", len(instances))
    if block_time.size != time.size or np.any(block_time != time):
        raise PowerError("the block currents and the deck's vectors have different time points")
    ref_edges = bench.counted_edges(time, ref, setup.vdd, placed["counted_s"])
    total, powers = block_powers(time, setup.vdd, supply, currents, ref_edges[0], ref_edges[-1])
    return instances, total, powers


def write_table(path, instances, powers, vdd):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["instance", "group", "current_ma", "power_mw"])
        for instance, power in zip(instances, powers):
            writer.writerow([f"x{instance}", GROUPS[instance], f"{power / vdd * 1e3:.4f}", f"{power * 1e3:.4f}"])


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    bench = spice.bench_module("cycles")
    setup = spice.Setup("block_power")
    instances, total, powers = run(setup, bench)
    groups = grouped(instances, powers)
    write_table(setup.dir / "block_power.csv", instances, powers, setup.vdd)

    print("| Instance | Block | Current (mA) | Power (mW) |")
    print("|---|---|---|---|")
    for instance, power in zip(instances, powers):
        print(f"| x{instance} | {GROUPS[instance]} | {power / setup.vdd * 1e3:.3f} | {power * 1e3:.3f} |")
    for group, power in groups.items():
        print(f"{group}: {power * 1e3:.3f} mW")
    print(f"total: {total * 1e3:.3f} mW at {setup.corner}, {setup.vdd:g} V")
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, PowerError, OSError) as error:
        sys.exit(f"block_power: {error}")
