#!/usr/bin/env python3
import argparse
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import vco_tank as drawn  # noqa: E402

# Sheet resistance in mOhm a square and resistance in mOhm a cut, from the
# extract section of Magic's sky130A technology file (nominal and the
# high-resistance variant hrhc).
SHEET = {
    "nominal": {"met2": 125, "met3": 47, "met4": 47, "met5": 29},
    "high": {"met2": 145, "met3": 56, "met4": 56, "met5": 36},
}
CUT = {
    "nominal": {"via1": 4500, "via2": 3410, "via3": 3410, "mimcc": 4500},
    "high": {"via1": 15000, "via2": 8000, "via3": 8000, "mimcc": 15000},
}

# Capacitance that sets each load's share of the tank's current
COX = 8.32e-3            # F/m2, the 1.8 V devices' toxe of 4.148 nm
MIM = 2e-3               # F/m2, the kit's cap_mim_m3_1 on a side grown by 0.15 um
UNIT = MIM * ((drawn.CAP + 0.15) * 1e-6) ** 2
PAIR = COX * 295e-12 * drawn.PAIR_L
VARACTOR = COX * (drawn.INV_FINGERS * drawn.VAR_W + drawn.VAR_SMALL[0] * drawn.VAR_SMALL[1]) * 1e-12 * drawn.VAR_L
COUPLING = drawn.COUPLING_COUNT * MIM * ((drawn.COUPLING_SIDE + 0.15) * 1e-6) ** 2
ACCUMULATION = 1 / (1 / (COX * drawn.ACC_FINGERS * drawn.ACC_W * drawn.ACC_L * 1e-12) + 1 / COUPLING)


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def strap(arms):
    """Resistance of a strap fed at one point and loaded evenly along its arms.

    Each arm is a list of (length in um, Ohm per um) pieces from the feed outwards.
    """
    total = sum(length for arm in arms for length, _ in arm)
    result = 0.0
    for arm in arms:
        beyond = sum(length for length, _ in arm)
        for length, per_um in arm:
            result += per_um * (beyond ** 3 - (beyond - length) ** 3) / (3 * total ** 2)
            beyond -= length
    return result


def equivalent(taps, port):
    """Series resistance at the port of a spine with loads along it.

    TAPS holds (y, spine resistance per um, [(branch resistance, capacitance)])
    for each point where loads join the spine. Every load draws current in
    proportion to its capacitance, and a resistor's loss goes with the square
    of the share of the current it carries.
    """
    total = sum(c for _, _, loads in taps for _, c in loads)
    result = 0.0
    for y, per_um, loads in taps:
        below = sum(c for tap_y, _, tap_loads in taps if tap_y <= y for _, c in tap_loads)
        above = min((tap_y for tap_y, _, _ in taps if tap_y > y), default=port)
        result += per_um * (above - y) * (below / total) ** 2
        result += sum(r * (c / total) ** 2 for r, c in loads)
    return result


class Cuts:
    """Counts of each cut layer's shapes inside boxes of the GDS."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        cell = self.layout.top_cell()
        self.regions = {}
        for name in ("via1", "via2", "via3", "via4", "capm"):
            index = self.layout.find_layer(*drawn.LAYERS[name])
            if index is None:
                raise ValueError(f"{path}: no {name} shapes")
            self.regions[name] = db.Region(cell.begin_shapes_rec(index))

    def count(self, layer, x1, y1, x2, y2):
        box = db.Region(db.DBox(min(x1, x2), y1, max(x1, x2), y2).to_itype(self.layout.dbu))
        return self.regions[layer].interacting(box).inside(box).count()

    def resistance(self, layer, value, box):
        found = self.count(layer, *box)
        if found == 0:
            raise ValueError(f"no {layer} in {box}")
        return value / found


def side_resistance(cuts, sign, corner, code):
    """Equivalent series resistance in Ohm of one side with the bank at CODE."""
    sheet = {name: value / 1000 for name, value in SHEET[corner].items()}
    cut = {name: value / 1000 for name, value in CUT[corner].items()}
    spine = 1 / ((drawn.SPINE[1] - drawn.SPINE[0]) / sheet["met4"]
                 + (drawn.SPINE_MET5[1] - drawn.SPINE_MET5[0]) / sheet["met5"])
    strap_sheet = parallel(sheet["met2"], sheet["met3"])
    strap_met4 = parallel(sheet["met2"], sheet["met3"], sheet["met4"])
    taps = []

    # Cross pair: the drain strap along the row, on met4 too up to the other spine, via2 and the
    # drain strips' via1
    net = "outp" if sign < 0 else "outn"
    low, high = (drawn.PAIR_Y + edge for edge in drawn.BANDS[net])
    half = drawn.row_length(drawn.PAIR_GROUPS * 8 + 2, drawn.PAIR_L) / 2
    height = high - low
    arms = ([(half - drawn.SPINE[1], strap_met4 / height)],
            [(2 * drawn.SPINE[0] - 0.5, strap_met4 / height), (half - drawn.SPINE[0] + 0.5, strap_sheet / height)])
    branch = (strap(arms)
              + cuts.resistance("via2", cut["via2"], (-half, low, half, high))
              + cuts.resistance("via1", cut["via1"], (-half, low, half, high)))
    taps.append(((low + high) / 2, spine, [(branch, PAIR)]))

    # Varactors in the tank's n-well, the same way. Their band is loaded only over the rows,
    # and met4 alone joins it to the spine where the rows stop short of it.
    low, high = drawn.VAR_BAND
    height = high - low
    inner, outer = drawn.varactor_span()
    per_um = strap_met4 / height
    arms = [[(min(outer, drawn.SPINE[0]) - inner, per_um)]]
    if outer > drawn.SPINE[1]:
        arms.append([(outer - drawn.SPINE[1], per_um)])
    branch = (sheet["met4"] * max(0.0, drawn.SPINE[0] - outer) / height + strap(arms)
              + cuts.resistance("via2", cut["via2"], (sign * inner, low, sign * outer, high))
              + cuts.resistance("via1", cut["via1"], (sign * inner, low, sign * outer, high)))

    # Accumulation pair: the bridge's met4 on to the coupling MIMs, their via3, both plates
    # spreading from the bridge's and the route's height, the acc node's met3 route, then along
    # the gate bar's met3 and down its cuts
    boxes = drawn.coupling_boxes()
    bottom, top = boxes[0][1], boxes[-1][3]
    plate = drawn.COUPLING_SIDE
    bridge, route, bar = drawn.BRIDGE, drawn.ACC_ROUTE, drawn.ACC_STACK
    feeds = {"met4": sum(bridge) / 2, "met3": sum(route) / 2}
    row = (sign * drawn.ACC_NEAR, bar[0] - 0.01, sign * drawn.ACC_FAR, bar[1] + 0.01)
    coupled = (sheet["met4"] * (drawn.OUTER - drawn.SPINE[1]) / (bridge[1] - bridge[0])
               + cuts.resistance("via3", cut["mimcc"], (sign * boxes[0][0], bottom, sign * boxes[0][2], top))
               + sum(strap([[(feed - bottom, sheet[layer] / plate)], [(top - feed, sheet[layer] / plate)]])
                     for layer, feed in feeds.items())
               + sheet["met3"] * (drawn.OUTER - drawn.ACC_FAR) / (route[1] - route[0])
               + strap([[(drawn.ACC_FAR - drawn.ACC_NEAR, sheet["met3"] / (route[1] - route[0]))]])
               + cuts.resistance("via2", cut["via2"], row)
               + cuts.resistance("via1", cut["via1"], row))
    taps.append(((low + high) / 2, spine, [(branch, VARACTOR), (coupled, ACCUMULATION)]))

    # Bank rows: top plate along the met4 bar and through its own via3, bottom plate on met3 to the
    # switch, then the switch's via2, met2 strap and via1
    rows = {row: [] for row in range(5)}
    for bit, units in drawn.GROUPS.items():
        if not code >> bit & 1:
            continue
        width_switch, fingers, offset = drawn.SWITCHES[bit]
        y0 = drawn.BANK_Y + offset
        if sign < 0:
            band = (y0 + 0.3, y0 + width_switch / 2 - 0.2)
        else:
            band = (y0 + width_switch / 2 + 0.2, y0 + width_switch - 0.3)
        length = drawn.row_length(fingers, drawn.SWITCH_L)
        exit_row = next(row for row, column in units if column == 2)
        _, exit_bottom, _, exit_top = drawn.unit_box(exit_row, 2)
        reach = (max(y0 + 0.3, exit_bottom + 0.2), min(y0 + width_switch - 0.3, exit_top - 0.4))
        exit_box = (sign * length / 2, reach[0], sign * drawn.CAP_INNER, reach[1])
        shared = (cuts.resistance("via2", cut["via2"], exit_box)
                  + parallel(sheet["met2"] / (width_switch - 0.6), sheet["met3"] / (reach[1] - reach[0]))
                  * (drawn.CAP_INNER - length / 2)
                  + cuts.resistance("via1", cut["via1"], (-length / 2, band[0], length / 2, band[1])))
        for row, column in units:
            unit_near, bottom, unit_far, top_edge = drawn.unit_box(row, column)
            centre = (unit_near + unit_far) / 2
            lateral = max(0.0, drawn.SPINE[0] - centre, centre - drawn.SPINE[1])
            distance = abs(centre - drawn.CAP_INNER) + abs((bottom + top_edge) / 2 - sum(reach) / 2)
            unit = (sign * unit_near, bottom, sign * unit_far, top_edge)
            branch = (sheet["met4"] * lateral / (drawn.CAP - 0.39)
                      + cuts.resistance("via3", cut["mimcc"], unit)
                      + sheet["met3"] * distance / (drawn.CAP + 0.28)
                      + shared * len(units))
            rows[row].append((branch, UNIT))
    for row, loads in rows.items():
        if loads:
            taps.append((drawn.BANK_Y + row * drawn.CAP_PITCH + drawn.CAP / 2, spine, loads))

    taps.sort()
    return equivalent(taps, drawn.RING[2])


def main():
    parser = argparse.ArgumentParser(description="Series resistance of the tank's spines")
    parser.add_argument("gds", nargs="?", default="build/gds/vco_tank.gds")
    parser.add_argument("--corner", choices=sorted(SHEET), default="nominal")
    arguments = parser.parse_args()
    cuts = Cuts(arguments.gds)
    for sign, name in ((-1, "rspinep"), (1, "rspinen")):
        values = [side_resistance(cuts, sign, arguments.corner, code) for code in range(16)]
        print(f"{name} = {max(values):.4f}")
        print(f"  code 0 {values[0]:.4f} Ohm, code 15 {values[15]:.4f} Ohm", file=sys.stderr)


if __name__ == "__main__":
    main()
