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
VAR_LARGE = (4.5, 32)   # finger width, fingers
VAR_SMALL = (4.0, 4)
VAR_Y = 12.0
VAR_OUTER = 30.6        # |x| of the large rows' outer end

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
SPINE_MET5 = (10.5, 28.5)

# Bands of the pair's drain and tail straps from the diffusion's bottom edge.
# Each drain band also covers its own net's gate strap outside the row.
BANDS = {"outp": (-0.6, 1.45), "tail": (1.95, 2.95), "outn": (3.45, PAIR_W + 0.6)}
# Met1 on the pair's strips, from the same edge
STRIP_METAL = {"outp": (0.0, 1.95), "tail": (1.95, 2.95), "outn": (2.95, PAIR_W)}
VAR_NTAP = (VAR_Y + VAR_LARGE[0] + 0.4, VAR_Y + VAR_LARGE[0] + 0.81)
VAR_BAND = (VAR_Y + 0.3, VAR_Y + 3.7)
MID_LINE = (8.795, 9.055)
VDD_LINE = (9.45, 9.75)
BANK_TOP = BANK_Y + 4 * CAP_PITCH + CAP
VSS_LINE = (5.315, 5.575)
RES_Y = BANK_TOP + 3.0
RES_BODY = 17.5
RES_HEAD = 2.0
RING = (35.0, 0.0, RES_Y + 3.6)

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


def ring(x1, y1, x2, y2, width=0.6):
    """Substrate ring on tap, li and met1 around the box."""
    for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)):
        rect("tap", *box)
        rect("li", *box)
        rect("met1", *box)
        cuts("licon", *box, enclosure=0.1)
        cuts("mcon", *box, enclosure=0.1)
    rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + width + 0.125)
    rect("psdm", x1 - 0.125, y2 - width - 0.125, x2 + 0.125, y2 + 0.125)
    rect("psdm", x1 - 0.125, y1, x1 + width + 0.125, y2)
    rect("psdm", x2 - width - 0.125, y1, x2 + 0.125, y2)


# PLACEMENT
def row_length(fingers, length):
    """Diffusion length of a row of contacted fingers."""
    return fingers * (length + 0.28) + 0.29


def varactor_span():
    """|x| of the outer and inner ends of a side's varactor rows."""
    return VAR_OUTER, VAR_OUTER - row_length(VAR_LARGE[1], VAR_L) - 0.7 - row_length(VAR_SMALL[1], VAR_L)


def resistor(centre):
    """res_xhigh_po at 0.35 um as the kit's generator draws it, lying along x; returns its heads."""
    half = RES_BODY / 2 + RES_HEAD + 0.08
    rect("poly", centre - half, RES_Y - 0.175, centre + half, RES_Y + 0.175)
    rect("polyres", centre - RES_BODY / 2, RES_Y - 0.175, centre + RES_BODY / 2, RES_Y + 0.175)
    rect("psdm", centre - half - 0.11, RES_Y - 0.285, centre + half + 0.11, RES_Y + 0.285)
    rect("npc", centre - half - 0.095, RES_Y - 0.27, centre + half + 0.095, RES_Y + 0.27)
    rect("urpm", centre - half - 0.2, RES_Y - 0.635, centre + half + 0.2, RES_Y + 0.635)
    heads = []
    for direction in (-1, 1):
        inner, outer = centre + direction * RES_BODY / 2, centre + direction * (RES_BODY / 2 + RES_HEAD)
        x1, x2 = sorted((inner, outer))
        rect("licon", x1, RES_Y - 0.095, x2, RES_Y + 0.095)
        rect("li", x1 - 0.08, RES_Y - 0.175, x2 + 0.08, RES_Y + 0.175)
        rect("met1", x1 + 0.02, RES_Y - 0.125, x2 - 0.02, RES_Y + 0.125)
        cuts("mcon", x1, RES_Y - 0.125, x2, RES_Y + 0.125, enclosure=0.09, ey=0.04)
        heads.append((x1, x2))
    return heads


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

    # Dummies: gate pad below the row, tied by li to the outer strip
    for gate, strip in ((gates[0], strips[0]), (gates[-1], strips[-1])):
        centre = (gate[0] + gate[1]) / 2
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
        rect("met3", lead[0], 0.0, lead[1], high)
        cuts("via2", lead[0], low, lead[1], high)
    label("met3", "tail", -pair_right - 1.8, 0.4)


# VARACTORS
def draw_varactors():
    # Each side's two rows share one n-well on its own output, with the
    # source, drain and well strips all on that output.
    outer, inner = varactor_span()
    for sign in (-1, 1):
        rows = []
        for (width, fingers), near in ((VAR_LARGE, outer - row_length(VAR_LARGE[1], VAR_L)), (VAR_SMALL, inner)):
            length = row_length(fingers, VAR_L)
            x0 = -(near + length) if sign < 0 else near
            strips, gates, _ = mos(x0, VAR_Y, width, VAR_L, fingers, "p")
            for x in strips:
                rect("met1", x - 0.13, VAR_Y + width, x + 0.13, VAR_NTAP[1])
                cuts("via1", x - 0.13, VAR_BAND[0], x + 0.13, VAR_BAND[1], enclosure=0.055, ey=0.085)
            rows.append(gate_bar(gates[0][0], gates[-1][1], VAR_Y) + (gates[0][0], gates[-1][1]))
        tap_strip(min(sign * inner, sign * outer), VAR_NTAP[0], max(sign * inner, sign * outer), VAR_NTAP[1], "n")
        side(sign, inner - 0.18, VAR_Y - 0.8, outer + 0.18, VAR_NTAP[1] + 0.18, "nwell")
        side(sign, inner, VAR_BAND[0], outer, VAR_BAND[1], "met2")
        side(sign, inner, VAR_BAND[0], outer, VAR_BAND[1], "met3")
        side(sign, inner, VAR_BAND[0], outer, VAR_BAND[1], "met4")
        for cut in ("via2", "via3"):
            cuts(cut, min(sign * inner, sign * outer), VAR_BAND[0], max(sign * inner, sign * outer), VAR_BAND[1])

        # vi from the large rows on met2, vp from the small rows on met3
        (bottom, top_edge, left, right), (_, _, small_left, small_right) = rows
        joint = right if sign < 0 else left
        jog = (joint - 0.8, joint) if sign < 0 else (joint, joint + 0.8)
        rect("met2", jog[0], VAR_Y - 1.6, jog[1], top_edge + 0.05)
        cuts("via1", jog[0], bottom - 0.07, jog[1], top_edge + 0.05)
        rect("met2", joint, VAR_Y - 1.6, 0, VAR_Y - 1.1)
        joint = small_right if sign < 0 else small_left
        stack(joint - 0.4 if sign < 0 else joint, bottom - 0.07, joint if sign < 0 else joint + 0.4,
              top_edge + 0.05, "met1", "met3")
        rect("met3", joint, bottom - 0.07, 0, top_edge + 0.05)
    label("met2", "vi", 0, VAR_Y - 1.35)
    label("met3", "vp", 0, VAR_Y - 0.4)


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

    # Supply from the top edge to the high resistor and both n-well columns
    supply = (RES_Y + 1.0, RES_Y + 1.6)
    rect("met2", supply_head[0], supply[0], VDD_LINE[1], supply[1])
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
    ring(-RING[0], RING[1], RING[0], RING[2])

    # Substrate strip between the pair and the varactors
    between = (PAIR_Y + PAIR_W + 0.9, PAIR_Y + PAIR_W + 1.5)
    tap_strip(-RING[0] + 0.6, between[0], RING[0] - 0.6, between[1], "p")
    label("met1", "vss", 0, RING[1] + 0.3)


def draw():
    draw_pair()
    draw_varactors()
    draw_bank()
    draw_switches()
    draw_rails()
    draw_spines()
    draw_ring()


if __name__ == "__main__":
    draw()
    layout.write(sys.argv[1])
