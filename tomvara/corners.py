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

RESCAP = {"typ": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header_text(name, process=None, vdd=None, temp=None, mismatch=False):
    corner = dict(corners()[name])
    if process:
        corner["process"] = process
    if vdd is not None:
        corner["vdd"] = vdd
    if temp is not None:
        corner["temp"] = temp
    rescap = RESCAP[corner.get("res", "typ")]
    level = {"typ": "nom"}.get(corner.get("res", "typ"), corner.get("res", "typ"))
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
        f".include {continuous}/parameters_res_{level}.spice",
        f".include {continuous}/parameters_cap_{level}.spice",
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
