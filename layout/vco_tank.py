#!/usr/bin/env python3
import math
import sys

import klayout.db as db

# Lengths are in um; every drawn edge is snapped to the 5 nm grid
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44),
    "urpm": (79, 20), "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

# Cut size, spacing and the metal's enclosure on every side
CUTS = {
    "licon": (0.17, 0.17, 0.08), "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.085), "via2": (0.2, 0.2, 0.085),
    "via3": (0.2, 0.2, 0.09), "via4": (0.8, 0.8, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

# CROSS PAIR
PAIR_W = 4.915          # 60 fingers a device, 294.9 um against the schematic's 295
PAIR_L = 0.22
PAIR_GROUPS = 15        # ABBA groups of two-finger pairs
PAIR_Y = 2.6

# VARACTORS
VAR_L = 0.5
VAR_W = 4.5             # inversion rows' finger width
INV_FINGERS = 11
VAR_SMALL = (4.0, 4)    # finger width, fingers
VAR_Y = 12.0
VAR_INNER = 1.24        # |x| of the small rows' inner end

# ACCUMULATION PAIR
ACC_FINGERS = 11
ACC_W = 4.5
ACC_L = 0.5
COUPLING_SIDE = 30.0    # coupling MIM units, stacked in each side's outer column
COUPLING_COUNT = 2
BIAS_UNITS = 10         # 100 kOhm units in series from each acc node to abias
DIVIDER_UNITS = (2, 5)  # units from vdd to abias and from abias to vss
DECAP_SIDE = 30.0

# BANK
CAP = 3.8
CAP_PITCH = 6.5
CAP_INNER = 10.5        # |x| of the inner column's near edge
BANK_Y = 20.0
# Row and column (0 outer, 2 inner) of each bit's units, a side
GROUPS = {
    3: [(0, 0), (0, 1), (0, 2), (1, 0), (1, 1), (1, 2), (2, 0), (2, 1)],
    0: [(2, 2)],
    2: [(3, 0), (3, 1), (3, 2), (4, 0)],
    1: [(4, 1), (4, 2)],
}
# Switch of each bit: finger width, fingers, diffusion bottom above BANK_Y
SWITCHES = {3: (5.0, 16, 0.9), 0: (2.5, 4, 14.0), 2: (2.5, 16, 20.5), 1: (2.5, 8, 27.0)}
SWITCH_L = 0.15
SPINE = (15.5, 23.5)    # |x| of each side's met4 and met5 spine, over the middle column
SPINE_MET5 = (10.5, 34.0)

# Bands of the pair's drain and tail straps from the diffusion's bottom edge.
# Each drain band also covers its own net's gate strap outside the row.
BANDS = {"outp": (-0.6, 1.45), "tail": (1.95, 2.95), "outn": (3.45, PAIR_W + 0.6)}
# Met1 on the pair's strips, from the same edge
STRIP_METAL = {"outp": (0.0, 1.95), "tail": (1.95, 2.95), "outn": (2.95, PAIR_W)}
VAR_NTAP = (VAR_Y + VAR_W + 0.4, VAR_Y + VAR_W + 0.81)
VAR_BAND = (VAR_Y + 0.3, VAR_Y + 3.7)
ACC_NTAP = (VAR_Y + ACC_W + 0.4, VAR_Y + ACC_W + 0.81)
ACC_BAND = (VAR_Y + 0.3, VAR_Y + ACC_W - 0.8)
VI_LINE = (PAIR_Y + PAIR_W + 1.6, VAR_Y - 1.1)
ACC_STACK = (PAIR_Y + PAIR_W + 1.7, VAR_Y - 0.15)     # acc gate bar's met1 to met3 along the row
ACC_ROUTE = (PAIR_Y + PAIR_W + 1.6, BANK_Y - 1.5)     # acc node's met3 out to its bottom plate
BRIDGE = (PAIR_Y + PAIR_W + 1.6, BANK_Y - 0.3)        # tank's met4 out to the coupling MIMs
WELL_SPACE = 1.27
MID_LINE = (8.795, 9.055)
VDD_LINE = (9.45, 9.75)
BANK_TOP = BANK_Y + 4 * CAP_PITCH + CAP
VSS_LINE = (5.315, 5.575)
RES_Y = BANK_TOP + 3.0
RES_BODY = 17.5
RES_HEAD = 2.0
RES_HALF = RES_BODY / 2 + RES_HEAD + 0.08     # poly from the body's centre to the head's end
RES_PITCH = 2.11                               # units side by side, urpm width and spacing


def row_length(fingers, length):
    """Diffusion length of a row of contacted fingers."""
    return fingers * (length + 0.28) + 0.29


# Near and far |x| of the accumulation rows, outside the tank's n-wells
ACC_NEAR = (VAR_INNER + row_length(VAR_SMALL[1], VAR_L) + 0.7 + row_length(INV_FINGERS, VAR_L)
            + 2 * 0.18 + WELL_SPACE)
ACC_FAR = ACC_NEAR + row_length(ACC_FINGERS, ACC_L)
CORE = max(35.0, ACC_FAR + 1.5, row_length(PAIR_GROUPS * 8 + 2, PAIR_L) / 2 + 3.9)
RING = (CORE, 0.0, RES_Y + 3.6)                # the core's ring: |x|, bottom, top

# OUTER COLUMNS AND BAND
# The coupling MIMs stand in a column outside each half of the core, with the
# bias chain below them, and the decoupling MIM and the divider fill a band
# under the pair.
OUTER = RING[0] + 0.9                          # |x| of the coupling MIMs' bottom plates
VDD_GAP = (RING[0] + 0.3, RING[0] + 0.6)       # divider's supply on met1, left half
DECAP_TOP = -1.5                               # 1.4 um under the ring's vss landing
DIVIDER_INNER = DECAP_SIDE / 2 + 2.24          # |x| of the divider's innermost unit
COUPLING_HEIGHT = COUPLING_COUNT * COUPLING_SIDE + (COUPLING_COUNT - 1) * 0.84
# The band reaches under the decoupling MIM, or lower if the columns need it
BOTTOM = min(DECAP_TOP - DECAP_SIDE - 0.8, RING[2] - 0.9 - 0.14 - COUPLING_HEIGHT - 2 * RES_HALF - 1.97)
CHAIN_Y = BOTTOM + 1.4 + RES_HALF              # centre of the bias and divider units
COUPLING_Y = CHAIN_Y + RES_HALF + 0.57         # bottom of the lowest coupling capm
ABIAS_LINE = (CHAIN_Y + RES_HALF - 0.63, CHAIN_Y + RES_HALF - 0.13)
VDD_BAND = (CHAIN_Y + RES_HALF + 0.67, CHAIN_Y + RES_HALF + 0.97)
OUTER_RING = (OUTER + COUPLING_SIDE + 1.38, BOTTOM, RING[2])

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_tank")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# DRAWING PRIMITIVES
def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))


def cuts(cut, x1, y1, x2, y2, enclosure=None, ey=None):
    """An array of cuts centred in the box; ENCLOSURE and EY override the table's margin in x and y."""
    size, space, margin = CUTS[cut]
    ex = margin if enclosure is None else enclosure
    ey = ex if ey is None else ey
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    nx = math.floor((x2 - x1 - 2 * ex - size) / pitch + 1e-6) + 1
    ny = math.floor((y2 - y1 - 2 * ey - size) / pitch + 1e-6) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"{cut} does not fit in {x2 - x1:.3f} x {y2 - y1:.3f}")
    left = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cut, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, lower, upper):
    """Metals from LOWER to UPPER over one rectangle, joined by cut arrays."""
    first, last = STACK.index(lower), STACK.index(upper)
    for level in range(first, last + 1):
        rect(STACK[level], x1, y1, x2, y2)
        if level < last:
            cuts(CUT_ABOVE[STACK[level]], x1, y1, x2, y2)


def side(sign, x1, y1, x2, y2, layer):
    """A rectangle given in |x| on the left (sign -1) or right (sign 1) half."""
    rect(layer, sign * x1, y1, sign * x2, y2)


def mos(x0, y0, width, length, fingers, kind, metal=True):
    """One row of fingers with contacted strips; returns the strips' centres and gates' edges."""
    strips = [x0 + 0.145 + i * (length + 0.28) for i in range(fingers + 1)]
    gates = [(x + 0.14, x + 0.14 + length) for x in strips[:-1]]
    right = strips[-1] + 0.145
    rect("diff", x0, y0, right, y0 + width)
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    for x in strips:
        cuts("licon", x - 0.085, y0, x + 0.085, y0 + width, enclosure=0, ey=0.1)
        rect("li", x - 0.085, y0, x + 0.085, y0 + width)
        if metal:
            rect("met1", x - 0.13, y0, x + 0.13, y0 + width)
            cuts("mcon", x - 0.13, y0, x + 0.13, y0 + width, enclosure=0.045, ey=0.06)
    for left, right_edge in gates:
        rect("poly", left, y0 - 0.2, right_edge, y0 + width + 0.13)
    return strips, gates, right


def gate_bar(left, right, edge, direction=-1, metal=True):
    """A contacted poly bar beside the diffusion's EDGE, below it (direction -1) or above it (1)."""
    near, far = edge + direction * 0.2, edge + direction * 0.53
    bottom, top_edge = sorted((near, far))
    rect("poly", left, bottom, right, top_edge)
    rect("npc", left - 0.1, bottom - 0.02, right + 0.1, top_edge + 0.02)
    cuts("licon", left, bottom, right, top_edge)
    rect("li", left, bottom, right, top_edge)
    if metal:
        rect("met1", left - 0.03, near - direction * 0.05, right + 0.03, far + direction * 0.07)
        cuts("mcon", left - 0.03, bottom, right + 0.03, top_edge, enclosure=0.03)
    return bottom, top_edge


def tap_strip(x1, y1, x2, y2, kind, metal=True):
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1, y1, x2, y2, enclosure=0.12, ey=0.06)
    rect("li", x1, y1, x2, y2)
    if metal:
        rect("met1", x1, y1, x2, y2)
        cuts("mcon", x1, y1, x2, y2)


def ring(x1, y1, x2, y2, width=0.6, top_edge=True):
    """Substrate ring on tap, li and met1 around the box, or on three sides of it."""
    boxes = [(x1, y1, x2, y1 + width),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]
    if top_edge:
        boxes.append((x1, y2 - width, x2, y2))
        rect("psdm", x1 - 0.125, y2 - width - 0.125, x2 + 0.125, y2 + 0.125)
    for box in boxes:
        rect("tap", *box)
        rect("li", *box)
        rect("met1", *box)
        cuts("licon", *box, enclosure=0.1)
        cuts("mcon", *box, enclosure=0.1)
    rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + width + 0.125)
    rect("psdm", x1 - 0.125, y1, x1 + width + 0.125, y2)
    rect("psdm", x2 - width - 0.125, y1, x2 + 0.125, y2)


# PLACEMENT
def varactor_span():
    """|x| of the inner and outer ends of a side's rows in the tank's n-well."""
    return VAR_INNER, VAR_INNER + row_length(VAR_SMALL[1], VAR_L) + 0.7 + row_length(INV_FINGERS, VAR_L)


def resistor(centre, across=RES_Y, vertical=False):
    """res_xhigh_po at 0.35 um as the kit's generator draws it; returns its heads along its axis.

    The resistor lies along x at height ACROSS, or along y at x = ACROSS if VERTICAL.
    """
    def box(layer, a1, c1, a2, c2):
        if vertical:
            rect(layer, c1, a1, c2, a2)
        else:
            rect(layer, a1, c1, a2, c2)

    half = RES_HALF
    box("poly", centre - half, across - 0.175, centre + half, across + 0.175)
    box("polyres", centre - RES_BODY / 2, across - 0.175, centre + RES_BODY / 2, across + 0.175)
    box("psdm", centre - half - 0.11, across - 0.285, centre + half + 0.11, across + 0.285)
    box("npc", centre - half - 0.095, across - 0.27, centre + half + 0.095, across + 0.27)
    box("urpm", centre - half - 0.2, across - 0.635, centre + half + 0.2, across + 0.635)
    heads = []
    for direction in (-1, 1):
        inner, outer = centre + direction * RES_BODY / 2, centre + direction * (RES_BODY / 2 + RES_HEAD)
        a1, a2 = sorted((inner, outer))
        box("licon", a1, across - 0.095, a2, across + 0.095)
        box("li", a1 - 0.08, across - 0.175, a2 + 0.08, across + 0.175)
        box("met1", a1 + 0.02, across - 0.125, a2 - 0.02, across + 0.125)
        if vertical:
            cuts("mcon", across - 0.125, a1, across + 0.125, a2, enclosure=0.04, ey=0.09)
        else:
            cuts("mcon", a1, across - 0.125, a2, across + 0.125, enclosure=0.09, ey=0.04)
        heads.append((a1, a2))
    return heads


def chain(positions, centre=None):
    """Upright units at the x POSITIONS in series, joined at the bottom first.

    Returns the free ends of the first and the last unit as (x, 1) at the top
    or (x, -1) at the bottom.
    """
    centre = CHAIN_Y if centre is None else centre
    reach = RES_HALF - 0.1
    for x in positions:
        resistor(centre, x, vertical=True)
    for index, (x1, x2) in enumerate(zip(positions, positions[1:])):
        direction = -1 if index % 2 == 0 else 1
        low, high = sorted((centre + direction * (reach - 0.4), centre + direction * reach))
        rect("met1", min(x1, x2) - 0.125, low, max(x1, x2) + 0.125, high)
    last = 1 if len(positions) % 2 == 0 else -1
    return (positions[0], 1), (positions[-1], last)


def end_stack(end, upper, centre=None):
    """Cuts from a unit's head up to UPPER, in a pad just beyond the head's end."""
    centre = CHAIN_Y if centre is None else centre
    x, direction = end
    low, high = sorted((centre + direction * (RES_HALF - 0.63), centre + direction * (RES_HALF + 0.17)))
    stack(x - 0.25, low, x + 0.25, high, "met1", upper)
    return low, high


def unit_box(row, column):
    """|x| and y extent of one unit's capm."""
    near = CAP_INNER + (2 - column) * CAP_PITCH
    bottom = BANK_Y + row * CAP_PITCH
    return near, bottom, near + CAP, bottom + CAP


# CROSS PAIR
def draw_pair():
    # Strips S DA S DB S DB S DA S in each group, A the outp device, outer
    # dummies at tail on both ends.
    pattern = ["tail"]
    for group in range(PAIR_GROUPS):
        pattern += ["tail", "outp", "tail", "outn", "tail", "outn", "tail", "outp"]
    pattern += ["tail", "tail"]
    pitch = PAIR_L + 0.28
    x0 = -(len(pattern) - 1) / 2 * pitch - 0.145
    strips, gates, pair_right = mos(x0, PAIR_Y, PAIR_W, PAIR_L, len(pattern) - 1, "n", metal=False)
    pair_left = x0

    # Met1 covers each strip only next to its own band, so no drain faces a
    # source or the other drain on met1. The rest of each strip is li alone.
    for x, net in zip(strips, pattern):
        low, high = STRIP_METAL[net]
        rect("met1", x - 0.13, PAIR_Y + low, x + 0.13, PAIR_Y + high)
        cuts("mcon", x - 0.13, PAIR_Y + low, x + 0.13, PAIR_Y + high, enclosure=0.045, ey=0.06)

    # Drain and tail straps on met2 and met3 across the fingers, each drain's
    # on met4 too as far as the other side's spine
    for net, (low, high) in BANDS.items():
        for x, strip_net in zip(strips, pattern):
            if strip_net == net:
                cuts("via1", x - 0.13, PAIR_Y + max(low, 0), x + 0.13, PAIR_Y + min(high, PAIR_W),
                     enclosure=0.055, ey=0.085)
        rect("met2", pair_left, PAIR_Y + low, pair_right, PAIR_Y + high)
        rect("met3", pair_left, PAIR_Y + low, pair_right, PAIR_Y + high)
        cuts("via2", pair_left, PAIR_Y + low, pair_right, PAIR_Y + high)
    for sign, net in ((-1, "outp"), (1, "outn")):
        low, high = BANDS[net]
        x1, x2 = sorted((-sign * (SPINE[0] - 0.5), sign * pair_right))
        rect("met4", x1, PAIR_Y + low, x2, PAIR_Y + high)
        cuts("via3", x1, PAIR_Y + low, x2, PAIR_Y + high)

    # Gates: the outp device's pairs are contacted above the row, the outn
    # device's below, each strap tied to the other drain's band along its length
    top_edge = PAIR_Y + PAIR_W
    for i, net in enumerate(pattern):
        if net in ("outp", "outn") and 0 < i < len(pattern) - 1:
            left, right = gates[i - 1][0], gates[i][1]
            if net == "outp":
                for gate in gates[i - 1:i + 1]:
                    rect("poly", gate[0], top_edge + 0.13, gate[1], top_edge + 0.2)
                low, high = gate_bar(left, right, top_edge, 1, metal=False)
            else:
                low, high = gate_bar(left, right, PAIR_Y, metal=False)
            cuts("mcon", strips[i] - 0.145, low, strips[i] + 0.145, high, enclosure=0.06)
    above = (top_edge + 0.15, top_edge + 0.6)      # net outn
    below = (PAIR_Y - 0.6, PAIR_Y - 0.15)          # net outp
    for low, high in (above, below):
        rect("met1", pair_left + 0.4, low, pair_right - 0.4, high)
    rect("npc", pair_left + 0.3, top_edge + 0.18, pair_right - 0.3, top_edge + 0.55)
    rect("npc", pair_left + 0.3, PAIR_Y - 0.55, pair_right - 0.3, PAIR_Y - 0.18)
    for low, high in (above, below):
        cuts("via1", pair_left + 0.4, low, pair_right - 0.4, high)

    # Dummies: gate pad below the row, tied by li to the outer strip. At a
    # short L the pad moves outwards to keep poly spacing to the next gate.
    for gate, strip, neighbour, outwards in ((gates[0], strips[0], gates[1][0], -1),
                                             (gates[-1], strips[-1], gates[-2][1], 1)):
        centre = (gate[0] + gate[1]) / 2
        centre += outwards * max(0.0, 0.375 - abs(neighbour - centre))
        gate_bar(centre - 0.165, centre + 0.165, PAIR_Y, metal=False)
        rect("li", min(strip, centre) - 0.085, PAIR_Y - 0.53, max(strip, centre) + 0.085, PAIR_Y - 0.2)
        rect("li", strip - 0.085, PAIR_Y - 0.53, strip + 0.085, PAIR_Y)

    # Tail to the bottom edge on met3 from both ends of the row, to halve the
    # DC current in the tail band
    low, high = (PAIR_Y + edge for edge in BANDS["tail"])
    for sign in (-1, 1):
        x1, x2 = sorted((sign * pair_right, sign * (pair_right + 2.4)))
        rect("met2", x1, low, x2, high)
        rect("met3", x1, low, x2, high)
        lead = (x1, x1 + 1.2) if sign < 0 else (x2 - 1.2, x2)
        rect("met3", lead[0], OUTER_RING[1], lead[1], high)
        cuts("via2", lead[0], low, lead[1], high)
    label("met3", "tail", -pair_right - 1.8, OUTER_RING[1] + 0.4)


# VARACTORS
def draw_varactors():
    # Each side's small and inversion rows share one n-well on its own output,
    # with the source, drain and well strips all on that output.
    inner, outer = varactor_span()
    rows = {"small": (VAR_SMALL, inner),
            "inversion": ((VAR_W, INV_FINGERS), outer - row_length(INV_FINGERS, VAR_L))}
    for sign in (-1, 1):
        bars = {}
        for name, ((width, fingers), near) in rows.items():
            length = row_length(fingers, VAR_L)
            x0 = -(near + length) if sign < 0 else near
            strips, gates, _ = mos(x0, VAR_Y, width, VAR_L, fingers, "p")
            for x in strips:
                rect("met1", x - 0.13, VAR_Y + width, x + 0.13, VAR_NTAP[1])
                cuts("via1", x - 0.13, VAR_BAND[0], x + 0.13, VAR_BAND[1], enclosure=0.055, ey=0.085)
            bars[name] = gate_bar(gates[0][0], gates[-1][1], VAR_Y) + (gates[0][0], gates[-1][1])
        tap_strip(min(sign * inner, sign * outer), VAR_NTAP[0], max(sign * inner, sign * outer), VAR_NTAP[1], "n")
        side(sign, inner - 0.18, VAR_Y - 0.8, outer + 0.18, VAR_NTAP[1] + 0.18, "nwell")
        side(sign, inner, VAR_BAND[0], outer, VAR_BAND[1], "met2")
        side(sign, inner, VAR_BAND[0], outer, VAR_BAND[1], "met3")
        for cut in ("via2", "via3"):
            cuts(cut, min(sign * inner, sign * outer), VAR_BAND[0], max(sign * inner, sign * outer), VAR_BAND[1])
        # The band's met4 runs on over the spine, and wider beyond it over the
        # accumulation row, to the coupling MIMs
        side(sign, inner, VAR_BAND[0], SPINE[1], VAR_BAND[1], "met4")
        side(sign, SPINE[1] - 0.5, BRIDGE[0], OUTER + 1.0, BRIDGE[1], "met4")

        # vi from the inversion rows' inner end on met2, vp from the small rows on met3
        bottom, top_edge, left, right = bars["inversion"]
        joint = right if sign < 0 else left
        jog = (joint - 0.8, joint) if sign < 0 else (joint, joint + 0.8)
        rect("met2", jog[0], VI_LINE[1] - 0.5, jog[1], top_edge + 0.05)
        cuts("via1", jog[0], bottom - 0.07, jog[1], top_edge + 0.05)
        _, _, small_left, small_right = bars["small"]
        joint = small_right if sign < 0 else small_left
        stack(joint - 0.4 if sign < 0 else joint, bottom - 0.07, joint if sign < 0 else joint + 0.4,
              top_edge + 0.05, "met1", "met3")
        rect("met3", joint, bottom - 0.07, 0, top_edge + 0.05)
    rect("met2", -ACC_NEAR + 0.1, VI_LINE[0], ACC_NEAR - 0.1, VI_LINE[1])
    label("met2", "vi", 0, VI_LINE[1] - 0.25)
    label("met3", "vp", 0, VAR_Y - 0.4)


def draw_accumulation():
    """Accumulation rows, each in an n-well of its own on vi, the gates on the acc nodes."""
    _, outer = varactor_span()
    for sign in (-1, 1):
        x0 = -ACC_FAR if sign < 0 else ACC_NEAR
        strips, gates, _ = mos(x0, VAR_Y, ACC_W, ACC_L, ACC_FINGERS, "p")
        for x in strips:
            rect("met1", x - 0.13, VAR_Y + ACC_W, x + 0.13, ACC_NTAP[1])
            cuts("via1", x - 0.13, ACC_BAND[0], x + 0.13, ACC_BAND[1], enclosure=0.055, ey=0.085)
        gate_bar(gates[0][0], gates[-1][1], VAR_Y)
        tap_strip(min(sign * ACC_NEAR, sign * ACC_FAR), ACC_NTAP[0], max(sign * ACC_NEAR, sign * ACC_FAR),
                  ACC_NTAP[1], "n")
        side(sign, ACC_NEAR - 0.18, VAR_Y - 0.8, ACC_FAR + 0.18, ACC_NTAP[1] + 0.18, "nwell")

        # Drains, sources and well to the vi line between the two wells
        side(sign, outer + 0.3, ACC_BAND[0], ACC_FAR, ACC_BAND[1], "met2")
        side(sign, outer + 0.3, VI_LINE[0], ACC_NEAR - 0.1, ACC_BAND[1], "met2")

        # Gate bar on met3 along its length, and a met3 sheet over the row out to
        # the coupling MIMs' bottom plate
        stack(gates[0][0] - 0.03, ACC_STACK[0], gates[-1][1] + 0.03, ACC_STACK[1], "met1", "met3")
        side(sign, ACC_NEAR + 0.255, ACC_ROUTE[0], OUTER + 0.5, ACC_ROUTE[1], "met3")


def coupling_boxes():
    """|x| and y extent of each coupling unit's capm, bottom first."""
    near = OUTER + 0.14
    return [(near, COUPLING_Y + index * (COUPLING_SIDE + 0.84),
             near + COUPLING_SIDE, COUPLING_Y + index * (COUPLING_SIDE + 0.84) + COUPLING_SIDE)
            for index in range(COUPLING_COUNT)]


def draw_coupling():
    """Coupling MIMs of each side in its outer column, bias chain below them."""
    boxes = coupling_boxes()
    if boxes[-1][3] + 0.14 > RING[2] - 0.9:
        raise ValueError("the coupling MIMs do not fit under the top edge")
    if BIAS_UNITS * RES_PITCH > COUPLING_SIDE:
        raise ValueError("the bias chain is wider than its column")
    plate = (OUTER, boxes[0][1] - 0.14, OUTER + COUPLING_SIDE + 0.28, boxes[-1][3] + 0.14)
    for sign in (-1, 1):
        # Bottom plate on the acc node, top plates on met4 joined to the tank band
        side(sign, *plate, "met3")
        for near, bottom, far, top_edge in boxes:
            side(sign, near, bottom, far, top_edge, "capm")
            cuts("via3", min(sign * near, sign * far), bottom, max(sign * near, sign * far), top_edge,
                 enclosure=0.4)
        side(sign, plate[0] + 0.335, plate[1] + 0.335, plate[2] - 0.335, plate[3] - 0.335, "met4")

        # Chain from the acc node at the outermost unit to abias at the innermost
        positions = [sign * (OUTER + 0.835 + (BIAS_UNITS - 1 - index) * RES_PITCH) for index in range(BIAS_UNITS)]
        node, bias = chain(positions)
        low, _ = end_stack(node, "met3")
        rect("met3", node[0] - 0.25, low, node[0] + 0.25, plate[1] + 0.1)
        abias_end(bias)
        x1, x2 = sorted((bias[0] + sign * 0.25, sign * (DECAP_SIDE / 2 + 0.2)))
        rect("met2", x1, ABIAS_LINE[0], x2, ABIAS_LINE[1])


def abias_end(end):
    """A unit's end on abias: cuts to met2 and, from a bottom end, met2 up to the abias line."""
    low, high = end_stack(end, "met2")
    x, direction = end
    if direction < 0:
        rect("met2", x - 0.25, low, x + 0.25, ABIAS_LINE[1])


# BAND
def draw_decap():
    """abias's MIM to vss under the pair, the bottom plate on abias."""
    half = DECAP_SIDE / 2
    bottom, top_edge = DECAP_TOP - DECAP_SIDE, DECAP_TOP
    rect("capm", -half, bottom, half, top_edge)
    rect("met3", -half - 0.14, bottom - 0.14, half + 0.14, top_edge + 0.14)
    cuts("via3", -half, bottom, half, top_edge, enclosure=0.4)
    rect("met4", -half + 0.195, bottom + 0.195, half - 0.195, RING[1] + 0.6)
    stack(-half + 1.0, RING[1] - 0.1, half - 1.0, RING[1] + 0.6, "met1", "met4")

    # Tabs beyond the capm for the abias lines' via2
    for sign in (-1, 1):
        side(sign, half, ABIAS_LINE[0] - 0.15, half + 1.34, ABIAS_LINE[1] + 0.15, "met3")
        x1, x2 = sorted((sign * (half + 0.2), sign * (half + 1.34)))
        cuts("via2", x1, ABIAS_LINE[0], x2, ABIAS_LINE[1])


def draw_divider():
    """abias's divider on the left of the band, its supply from the top edge down the gap."""
    upper, lower = DIVIDER_UNITS
    count = upper + lower
    positions = [-(DIVIDER_INNER + (count - 1 - index) * RES_PITCH) for index in range(count)]
    supply, high_tap = chain(positions[:upper])
    low_tap, ground = chain(positions[upper:])
    for end in (high_tap, low_tap):
        abias_end(end)

    # Supply down the gap and across to the first unit
    rect("met1", -VDD_GAP[1], VDD_BAND[0], -VDD_GAP[0], RES_Y + 1.6)
    rect("met1", -VDD_GAP[1], VDD_BAND[0], supply[0] + 0.125, VDD_BAND[1])
    rect("met1", supply[0] - 0.125, CHAIN_Y + RES_HALF - 0.5, supply[0] + 0.125, VDD_BAND[1])

    # Ground end to the ring below or to the core's ring above
    x, direction = ground
    if direction < 0:
        rect("met1", x - 0.125, OUTER_RING[1] + 0.3, x + 0.125, CHAIN_Y - RES_HALF + 0.5)
    else:
        rect("met1", x - 0.125, CHAIN_Y + RES_HALF - 0.5, x + 0.125, RING[1] + 0.3)


# BANK
def draw_bank():
    for sign in (-1, 1):
        for units in GROUPS.values():
            for row, column in units:
                near, bottom, far, top_edge = unit_box(row, column)
                side(sign, near, bottom, far, top_edge, "capm")
                side(sign, near - 0.14, bottom - 0.14, far + 0.14, top_edge + 0.14, "met3")
                cuts("via3", min(sign * near, sign * far), bottom, max(sign * near, sign * far), top_edge,
                     enclosure=0.4)
                # Bridges to the same bit's neighbours above and outside
                if (row + 1, column) in units:
                    side(sign, near - 0.14, top_edge, far + 0.14, top_edge + CAP_PITCH - CAP, "met3")
                if (row, column - 1) in units:
                    side(sign, far, bottom - 0.14, far + CAP_PITCH - CAP, top_edge + 0.14, "met3")
        # Top plates of a row joined by one met4 bar, inside the capm edges
        for row in range(5):
            near, bottom, _, _ = unit_box(row, 2)
            _, _, far, top_edge = unit_box(row, 0)
            side(sign, near + 0.195, bottom + 0.195, far - 0.195, top_edge - 0.195, "met4")


def draw_switches():
    """Switches on the centre line, each with its pull-downs and holds beside it."""
    for bit, (width, fingers, offset) in SWITCHES.items():
        y0 = BANK_Y + offset
        length = row_length(fingers, SWITCH_L)
        strips, gates, _ = mos(-length / 2, y0, width, SWITCH_L, fingers, "n")
        low = (y0 + 0.3, y0 + width / 2 - 0.2)
        high = (y0 + width / 2 + 0.2, y0 + width - 0.3)
        for i, x in enumerate(strips):
            band = low if i % 2 == 0 else high
            cuts("via1", x - 0.13, band[0], x + 0.13, band[1], enclosure=0.055, ey=0.085)
        rect("met2", -length / 2 - 0.3, low[0], strips[-1] + 0.13, low[1])
        rect("met2", strips[0] - 0.13, high[0], length / 2 + 0.3, high[1])
        gate_bar(gates[0][0], gates[-1][1], y0)
        label("met1", f"b{bit}", 0, y0 - 0.35)
        row = next(r for r, c in GROUPS[bit] if c == 2)
        _, plate_bottom, _, plate_top = unit_box(row, 2)

        for sign in (-1, 1):
            # Strap on met2 and met3 from the switch out to the group's inner plate
            side(sign, length / 2 + 0.3, low[0], CAP_INNER - 0.14, high[1], "met2")
            reach = (max(low[0], plate_bottom + 0.2), min(high[1], plate_top - 0.4))
            side(sign, length / 2 + 0.3, reach[0], CAP_INNER - 0.14, reach[1], "met3")
            x1, x2 = sorted((sign * (length / 2 + 0.3), sign * (CAP_INNER - 0.14)))
            cuts("via2", x1, reach[0], x2, reach[1])

            # Pull-down to the substrate tap above it
            x0 = -6.02 if sign < 0 else 5.3
            down, down_gates, _ = mos(x0, y0, 1.0, SWITCH_L, 1, "n")
            node, ground = (down[0], down[1]) if sign < 0 else (down[1], down[0])
            cuts("via1", node - 0.13, y0 + 0.3, node + 0.13, y0 + 0.95, enclosure=0.055, ey=0.085)
            tap_strip(x0, y0 + 1.4, x0 + 0.72, y0 + 1.81, "p", metal=False)
            rect("li", ground - 0.085, y0 + 1.0, ground + 0.085, y0 + 1.4)
            centre = (down_gates[0][0] + down_gates[0][1]) / 2
            gate_bar(centre - 0.165, centre + 0.165, y0, metal=False)

            # Hold in the side's n-well column
            x0 = -9.07 if sign < 0 else 7.5
            hold, hold_gates, _ = mos(x0, y0, 0.42, 1.0, 1, "p")
            node = hold[1] if sign < 0 else hold[0]
            rect("met1", node - 0.13, y0 + 0.42, node + 0.13, y0 + 1.0)
            cuts("via1", node - 0.13, y0 + 0.3, node + 0.13, y0 + 1.0, enclosure=0.055, ey=0.085)
            gate_bar(*hold_gates[0], y0, metal=False)
            x1, x2 = sorted((sign * 7.5, sign * 8.5))
            tap_strip(x1, y0 + 1.5, x2, y0 + 1.91, "n", metal=False)

            # b on li from the switch's bar to both gates
            side(sign, length / 2 - 0.5, y0 - 0.53, 8.785, y0 - 0.2, "li")


# RAILS
def draw_rails():
    # Ground line over the pull-downs, out over the resistors to the ring on met3
    for sign in (-1, 1):
        side(sign, VSS_LINE[0], BANK_Y + SWITCHES[3][2], VSS_LINE[1], BANK_TOP + 1.3, "met1")
        x1, x2 = sorted((sign * 5.1, sign * 5.8))
        stack(x1, BANK_TOP + 0.6, x2, BANK_TOP + 1.3, "met1", "met3")
        rect("met3", x1, BANK_TOP + 0.6, x2, BANK_TOP + 6.6)
        stack(x1, BANK_TOP + 5.9, x2, BANK_TOP + 6.6, "met1", "met3")

    # Mid-rail and supply lines of the holds, n-well columns and their taps
    well_bottom = BANK_Y + SWITCHES[3][2] - 0.8
    hold_tap = (BANK_TOP + 0.6, BANK_TOP + 1.0)
    for sign in (-1, 1):
        side(sign, 7.32, well_bottom, 9.25, hold_tap[1] + 0.2, "nwell")
        x1, x2 = sorted((sign * 7.5, sign * 9.07))
        tap_strip(x1, hold_tap[0], x2, hold_tap[1] + 0.01, "n", metal=False)
        side(sign, 9.07, hold_tap[0], VDD_LINE[1], hold_tap[1], "li")
        cuts("mcon", min(sign * VDD_LINE[0], sign * VDD_LINE[1]), hold_tap[0],
             max(sign * VDD_LINE[0], sign * VDD_LINE[1]), hold_tap[1], enclosure=0.065)

    # Mid-rail divider, its ends on the supply and on the ring
    supply_head, high_mid = resistor(-12.0)
    low_mid, ground_head = resistor(12.0)
    mid_bar = (BANK_TOP + 1.6, BANK_TOP + 1.9)
    for head in (high_mid, low_mid):
        rect("met1", head[0] + 0.5, mid_bar[0], head[1] - 0.5, RES_Y)
    rect("met1", -MID_LINE[1], mid_bar[0], MID_LINE[1], mid_bar[1])
    for sign in (-1, 1):
        side(sign, MID_LINE[0], BANK_Y + SWITCHES[3][2], MID_LINE[1], mid_bar[1], "met1")

    # Supply from the top edge to the high resistor and both n-well columns,
    # and on to the gap, where abias's divider takes its supply
    supply = (RES_Y + 1.0, RES_Y + 1.6)
    rect("met2", -VDD_GAP[1], supply[0], VDD_LINE[1], supply[1])
    cuts("via1", -VDD_GAP[1], supply[0], -VDD_GAP[0], supply[1], enclosure=0.055, ey=0.085)
    stack(supply_head[0] + 0.3, RES_Y - 0.2, supply_head[0] + 1.1, RES_Y + 0.2, "met1", "met2")
    rect("met2", supply_head[0] + 0.3, RES_Y - 0.2, supply_head[0] + 1.1, supply[0])
    for sign in (-1, 1):
        side(sign, VDD_LINE[0], hold_tap[0], VDD_LINE[1], supply[1], "met1")
        x1, x2 = sorted((sign * VDD_LINE[0], sign * VDD_LINE[1]))
        cuts("via1", x1, supply[0], x2, supply[1], enclosure=0.055, ey=0.085)
    rect("met2", -0.4, supply[0], 0.4, RING[2])
    label("met2", "vdd", 0, RING[2] - 0.3)
    rect("met1", ground_head[0] + 0.3, RES_Y, ground_head[0] + 1.1, RING[2])


# SPINES AND RING
def draw_spines():
    spine_bottom = PAIR_Y + BANDS["outp"][0]
    for sign, net in ((-1, "outp"), (1, "outn")):
        x1, x2 = sorted((sign * SPINE[0], sign * SPINE[1]))
        rect("met4", x1, spine_bottom, x2, RING[2])
        side(sign, SPINE_MET5[0], spine_bottom, SPINE_MET5[1], RING[2], "met5")
        # Magic cannot stack via4 on a MIM's via3, so the spine's via4 stay off the units
        edges = [spine_bottom]
        for row in range(5):
            edges += [BANK_Y + row * CAP_PITCH, BANK_Y + row * CAP_PITCH + CAP]
        edges.append(RING[2])
        for y1, y2 in zip(edges[::2], edges[1::2]):
            cuts("via4", x1, y1, x2, y2, ey=0.35)
        label("met5", net, sign * (SPINE[0] + SPINE[1]) / 2, RING[2] - 1.0)


def draw_ring():
    # The core's ring meets the outer ring's top edge
    ring(-RING[0], RING[1], RING[0], RING[2], top_edge=False)
    ring(-OUTER_RING[0], OUTER_RING[1], OUTER_RING[0], OUTER_RING[2])

    # Substrate strip between the pair and the varactors
    between = (PAIR_Y + PAIR_W + 0.9, PAIR_Y + PAIR_W + 1.5)
    tap_strip(-RING[0] + 0.6, between[0], RING[0] - 0.6, between[1], "p")
    label("met1", "vss", 0, OUTER_RING[1] + 0.3)


def draw():
    draw_pair()
    draw_varactors()
    draw_accumulation()
    draw_bank()
    draw_switches()
    draw_rails()
    draw_spines()
    draw_coupling()
    draw_decap()
    draw_divider()
    draw_ring()


if __name__ == "__main__":
    draw()
    layout.write(sys.argv[1])
