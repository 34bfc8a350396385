"""Corner table and model headers for benches run outside signoff."""
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tomvara.limits.toml"
COMBINED = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# The kit's own ngspice settings, which signoff applies too: BSIM nf against W
# as the models expect, and no model check on load.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

LEVELS = {"typ": "nom", "high": "high", "low": "low"}

# CROSSINGS
# Run outside CI only, so they stay out of the locked limits file. The first two
# keep their own corner's passives, the last two skew the passives against the
# transistors at their corner's supply and temperature.
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "fast_hot": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "slow_rc_low": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "fast_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}


# VERTICES
# The corners of the specification's whole range, outside CI: each process with
# its own passives, at both supply ends and both temperature ends.
PROCESS_PASSIVES = {"tt": "typ", "ss": "high", "ff": "low"}
SUPPLIES = {"1v71": 1.71, "1v89": 1.89}
TEMPERATURES = {"cold": -40, "hot": 125}
VERTICES = {f"{process}_{supply}_{temperature}": {"process": process, "vdd": vdd, "temp": temp,
                                                    "res": passives, "cap": passives}
            for process, passives in PROCESS_PASSIVES.items()
            for supply, vdd in SUPPLIES.items()
            for temperature, temp in TEMPERATURES.items()}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def crossings():
    return {name: dict(entry, name=name) for name, entry in CROSSINGS.items()}


def vertices():
    return {name: dict(entry, name=name) for name, entry in VERTICES.items()}


def lookup(name):
    """A sign-off corner of the locked file, a crossing or a vertex, by name."""
    table = corners()
    table.update((key, value) for key, value in crossings().items() if key not in table)
    table.update((key, value) for key, value in vertices().items() if key not in table)
    if name not in table:
        raise KeyError(f"unknown corner {name!r}: expected one of {', '.join(table)}")
    return dict(table[name])


def rescap_file(res, cap):
    if (res == "typ") != (cap == "typ"):
        raise ValueError(f"the kit has no passives section for res {res} with cap {cap}")
    if res == "typ":
        return "res_typical__cap_typical"
    return f"res_{res}__cap_{cap}"


def header_text(name, process=None, vdd=None, temp=None, mismatch=False, res=None, cap=None):
    corner = lookup(name)
    if process:
        corner["process"] = process
    if vdd is not None:
        corner["vdd"] = vdd
    if temp is not None:
        corner["temp"] = temp
    if res:
        corner["res"] = res
    if cap:
        corner["cap"] = cap
    corner.setdefault("res", "typ")
    corner.setdefault("cap", corner["res"])
    for part in ("res", "cap"):
        if corner[part] not in LEVELS:
            raise ValueError(f"{name}: {part} must be one of {', '.join(LEVELS)}, not {corner[part]!r}")
    rescap = rescap_file(corner["res"], corner["cap"])
    process = corner["process"]
    continuous = COMBINED / "continuous"
    lines = [
        f"* {name}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{LEVELS[corner['res']]}.spice",
        f".include {continuous}/parameters_cap_{LEVELS[corner['cap']]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n", corner


def write_header(path, name, **overrides):
    text, corner = header_text(name, **overrides)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return corner


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 3:
        sys.exit("usage: corners.py CORNER HEADER_PATH")
    write_header(sys.argv[2], sys.argv[1])
    (pathlib.Path(sys.argv[2]).parent / ".spiceinit").write_text(SPICEINIT)
