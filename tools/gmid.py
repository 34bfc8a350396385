"""gm/ID, ft, gds and Cgg tables of nfet_01v8 and pfet_01v8 from ngspice sweeps.

Writes build/gmid/{nfet,pfet}_L{length}.csv for each length at tt, 27 C, with
Vds at half the supply and a 10 um wide device of one finger.
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import spice  # noqa: E402

LENGTHS = (0.15, 0.3, 0.5, 1.0, 2.0)
WIDTH = 10.0
COLUMNS = ("vgs", "id", "gm", "gds", "cgg")


def deck(setup, kind, length):
    pmos = kind == "pfet"
    device = f"msky130_fd_pr__{kind}_01v8"
    probe = f"@m.xm.{device}"
    sign = -1 if pmos else 1
    bulk = "vdd" if pmos else "0"
    source = "vdd" if pmos else "0"
    area = WIDTH * 0.29
    return f"""{kind} gm/ID sweep, L = {length} um
.include {setup.header}
vdd vdd 0 {setup.vdd}
vd d 0 {setup.vdd / 2}
vg g 0 0
xm d g {source} {bulk} sky130_fd_pr__{kind}_01v8 w={WIDTH} l={length} nf=1
+ ad={area} as={area} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set num_threads=1
save v(g) i(vd) {probe}[gm] {probe}[gds] {probe}[cgg]
dc vg 0 {setup.vdd} 0.01
let vgs = {f'{setup.vdd} - v(g)' if pmos else 'v(g)'}
let id = {sign} * -i(vd)
wrdata {kind}_{length}.dat vgs id {probe}[gm] {probe}[gds] {probe}[cgg]
.endc
.end
"""


def main():
    setup = spice.Setup("gmid")
    out = spice.ROOT / "build" / "gmid"
    out.mkdir(parents=True, exist_ok=True)
    for kind in ("nfet", "pfet"):
        for length in LENGTHS:
            spice.run(setup, f"{kind}_{length}", deck(setup, kind, length))
            _, data = spice.read_wrdata(setup.dir / f"{kind}_{length}.dat", 5)
            vgs, current, gm, gds, cgg = data
            order = np.argsort(vgs)
            table = np.column_stack([vgs, current, gm, gds, cgg])[order]
            keep = table[:, 1] > 1e-9
            gm_id = table[keep, 2] / table[keep, 1]
            ft = table[keep, 2] / (2 * np.pi * np.abs(table[keep, 4]))
            density = table[keep, 1] / WIDTH
            rows = np.column_stack([table[keep], gm_id, ft, density])
            header = ",".join(COLUMNS + ("gm_id", "ft", "id_per_um"))
            np.savetxt(out / f"{kind}_L{length}.csv", rows, delimiter=",", header=header,
                       comments="", fmt="%.6g")
    print(f"tables in {out}")


if __name__ == "__main__":
    main()
