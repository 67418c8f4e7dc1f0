# SKY130 layers and shared shapes

import math
import os

import gdstk

# GDS layer and datatype
LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly_res": (66, 13),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

# labels sit on a metal's datatype 5
LABEL = 5

# cuts: size, pitch, the metal above, its enclosure across and at the ends
CUT = {
    "licon": (0.17, 0.34, "li", 0.0, 0.08),
    "mcon": (0.17, 0.36, "met1", 0.05, 0.06),
    "via": (0.15, 0.32, "met2", 0.055, 0.085),
    "via2": (0.2, 0.4, "met3", 0.1, 0.1),
    "via3": (0.2, 0.4, "met4", 0.1, 0.1),
}

# metals from the bottom, and the cut above each
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# pads between stacked cuts, each over its layer's least area
PAD = {"met1": 0.32, "met2": 0.4, "met3": 0.5}

# finger row: source/drain strip, uncontacted end cap, implant and lvtn margins
STRIP = 0.29
END_CAP = 0.13
IMPLANT = 0.125
LVT = 0.18

# gate band beyond the diffusion: poly bar, contact, first metal, npc;
# the contact stays 0.48 from diffusion, over the 0.235 that a pfet's
# poly contact needs from p diffusion (Magic licon.9)
BAR_POLY = (0.40, 0.73)
BAR_CUT = (0.48, 0.65)
BAR_METAL = (0.42, 0.71)
BAR_NPC = (0.38, 0.75)

GRID = 0.005


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle on a named layer; return it as drawn."""
    number, datatype = LAYER[layer]
    left, bottom, right, top = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))
    cell.add(gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype))
    return left, bottom, right, top


def label(cell, layer, text, x, y):
    """Label a metal shape with its net's name."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer][0], texttype=LABEL))


def cuts(cell, cut, x0, y0, x1, y1):
    """Fill a box with cuts of one kind at their pitch, centred; return the cuts' extent."""
    size, pitch = CUT[cut][:2]
    across = max(1, math.floor((x1 - x0 - size) / pitch + 1e-6) + 1)
    along = max(1, math.floor((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = snap(x0 + (x1 - x0 - size - (across - 1) * pitch) / 2)
    bottom = snap(y0 + (y1 - y0 - size - (along - 1) * pitch) / 2)
    for i in range(across):
        for j in range(along):
            box(cell, cut, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return left, bottom, snap(left + (across - 1) * pitch + size), snap(bottom + (along - 1) * pitch + size)


def column(cell, cut, x, y0, y1):
    """Draw a column of cuts on x between y0 and y1 with the metal above; return that metal's ends."""
    size, pitch, upper, across, end = CUT[cut]
    left, bottom, right, top = cuts(cell, cut, x - size / 2, y0, x + size / 2, y1)
    box(cell, upper, left - across, bottom - end, right + across, top + end)
    return snap(bottom - end), snap(top + end)


def stack(cell, x, y, low, high):
    """Draw one cut of each kind from metal low up to metal high, with pads between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for lower in levels[:-1]:
        size = CUT[CUT_ABOVE[lower]][0]
        box(cell, CUT_ABOVE[lower], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for middle in levels[1:-1]:
        half = PAD[middle] / 2
        box(cell, middle, x - half, y - half, x + half, y + half)


class Row:
    """Where a finger row's diffusion, strips, gates and gate bars lie."""

    def __init__(self, left, bottom, right, top, strips, gates):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top
        self.strips, self.gates = strips, gates
        self.bar = {}

    def band(self, side, offsets):
        """The y range of a gate-band layer on one side of the diffusion."""
        low, high = offsets
        if side == "top":
            return snap(self.top + low), snap(self.top + high)
        return snap(self.bottom - high), snap(self.bottom - low)


def finger_row(cell, x, y, width, length, gates, kind, lvt=False, top=(), bottom=(), tied=(), tie_side="top"):
    """Draw gates on one diffusion with a contacted strip between each two; return its Row.

    x, y: lower left of the diffusion; width: finger width; kind: "n" or "p".
    top, bottom: gates joined by a contacted poly bar on that side, its first
    metal reported in Row.bar[side] as (left, right, y).
    tied: end gates (first or last) tied to their outer strip on tie_side.
    """
    pitch = length + STRIP
    right = snap(x + gates * length + (gates + 1) * STRIP)
    strips = [snap(x + STRIP / 2 + number * pitch) for number in range(gates + 1)]
    spans = [(snap(x + STRIP + number * pitch), snap(x + STRIP + number * pitch + length)) for number in range(gates)]
    shape = Row(snap(x), snap(y), right, snap(y + width), strips, spans)

    # draw diffusion, implant, threshold
    box(cell, "diff", x, y, right, y + width)
    box(cell, "nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
    if lvt:
        box(cell, "lvtn", x - LVT, y - LVT, right + LVT, y + width + LVT)

    # draw gates with plain end caps
    for left, end in spans:
        box(cell, "poly", left, y - END_CAP, end, y + width + END_CAP)

    # contact each strip: licon, li, mcon, first metal
    for centre in strips:
        low, high = column(cell, "licon", centre, y + 0.06, y + width - 0.06)
        column(cell, "mcon", centre, low, high)

    # draw each side's gate band: a bar, dummy ties, one npc over all their contacts
    for side, joined in (("top", top), ("bottom", bottom)):
        reach, cut, heads = shape.band(side, (0, BAR_POLY[1])), shape.band(side, BAR_CUT), []
        if joined:
            joined = sorted(joined)
            poly = shape.band(side, BAR_POLY)
            box(cell, "poly", spans[joined[0]][0], poly[0], spans[joined[-1]][1], poly[1])
            centres = [(spans[number][0] + spans[number][1]) / 2 for number in joined]
            for number, centre in zip(joined, centres):
                box(cell, "poly", spans[number][0], reach[0], spans[number][1], reach[1])
                box(cell, "licon", centre - 0.085, cut[0], centre + 0.085, cut[1])
                box(cell, "mcon", centre - 0.085, cut[0], centre + 0.085, cut[1])
            box(cell, "li", centres[0] - 0.165, cut[0], centres[-1] + 0.165, cut[1])
            metal = shape.band(side, BAR_METAL)
            box(cell, "met1", centres[0] - 0.145, metal[0], centres[-1] + 0.145, metal[1])
            shape.bar[side] = (snap(centres[0] - 0.145), snap(centres[-1] + 0.145), snap(sum(metal) / 2))
            heads += centres
        for number in tied if tie_side == side else ():
            first = number == 0
            outer = strips[0] if first else strips[-1]
            centre = (spans[number][0] + spans[number][1]) / 2
            box(cell, "poly", spans[number][0], reach[0], spans[number][1], reach[1])
            box(cell, "licon", centre - 0.085, cut[0], centre + 0.085, cut[1])
            box(cell, "li", outer - 0.085 if first else outer + 0.085, cut[0], centre + 0.165 if first else centre - 0.165, cut[1])
            box(cell, "li", outer - 0.085, y + width / 2, outer + 0.085, cut[1] if side == "top" else cut[0])
            heads.append(centre)
        if heads:
            npc = shape.band(side, BAR_NPC)
            box(cell, "npc", min(heads) - 0.185, npc[0], max(heads) + 0.185, npc[1])
    return shape


def tap_ring(cell, x0, y0, x1, y1, kind, width=0.34):
    """Draw a tap ring with li and first metal all round; the box is its outer edge.

    kind: "p" or "n" (the caller draws the n-well); returns the ring's centre
    lines (left, bottom, right, top), where its first metal is 0.3 wide.
    """
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    implant = "nsdm" if kind == "n" else "psdm"
    for left, bottom, right, top in sides:
        box(cell, "tap", left, bottom, right, top)
        box(cell, implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
    half = width / 2
    left, right, bottom, top = snap(x0 + half), snap(x1 - half), snap(y0 + half), snap(y1 - half)

    # draw li and first metal on the centre line
    for a, b, c, d in ((left, bottom, right, bottom), (left, top, right, top), (left, bottom, left, top), (right, bottom, right, top)):
        box(cell, "li", a - 0.085, b - 0.085, c + 0.085, d + 0.085)
        box(cell, "met1", a - 0.15, b - 0.15, c + 0.15, d + 0.15)

    # cut licon and mcon along each side, the upright sides clear of the corners
    for y in (bottom, top):
        for cut in ("licon", "mcon"):
            cuts(cell, cut, x0 + 0.165, y - 0.085, x1 - 0.165, y + 0.085)
    for x in (left, right):
        cuts(cell, "licon", x - 0.085, y0 + width + 0.17, x + 0.085, y1 - width - 0.17)
        cuts(cell, "mcon", x - 0.085, y0 + width + 0.19, x + 0.085, y1 - width - 0.19)
    return left, bottom, right, top


def rings(cell, p_ring, n_ring, well=0.18):
    """Draw a p-tap ring, an n-tap ring and the n-well under it; return both rings' centre lines."""
    p_lines = tap_ring(cell, *p_ring, "p")
    n_lines = tap_ring(cell, *n_ring, "n")
    box(cell, "nwell", n_ring[0] - well, n_ring[1] - well, n_ring[2] + well, n_ring[3] + well)
    return p_lines, n_lines


def write(library, cell, path):
    """Write the library to path and print the cell's size."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: wrote {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
