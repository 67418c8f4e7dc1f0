# teak_cs layout

import sys

import gdstk

from sky130 import END_CAP, IMPLANT, LVT, STRIP, box, column, cuts, label, write

# sizes from netlist/teak_cs.spice
CS_WIDTH, CS_LENGTH, CS_FINGERS = 14.5, 1.5, 8
LOAD_WIDTH, LOAD_LENGTH, LOAD_UNITS = 4.8, 2.0, 20
PULLUP_WIDTH, PULLUP_LENGTH = 1.0, 1.0
RZ_WIDTH, RZ_LENGTH = 1.41, 8.0
CC_SIDE = 38.0


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def via_array(cell, rect, layers=("via",), inset=(0.1, 0.1)):
    """Stack vias over a region, from met1 up to the last layer given."""
    for layer in layers:
        cuts(cell, layer, *grow(rect, -inset[0], -inset[1]))


# strips and tap rings of its own: met1 as wide as each strip and tap side (0.29),
# where sky130's finger_row draws 0.27 and its tap_ring 0.3
def contact_strip(cell, x, y0, y1):
    """Contact a source/drain strip at x up to met1; return the met1."""
    low, high = column(cell, "licon", x + STRIP / 2, y0 + 0.06, y1 - 0.06)
    mcons = cuts(cell, "mcon", x, low, x + STRIP, high)
    return box(cell, "met1", x, mcons[1] - 0.06, x + STRIP, mcons[3] + 0.06)


def finger_row(cell, x, y, width, length, fingers, poly=None):
    """Draw diffusion crossed by fingers (poly given as low, high), every strip contacted; return the strips' met1."""
    pitch = STRIP + length
    box(cell, "diff", x, y, x + fingers * pitch + STRIP, y + width)
    for finger in range(fingers if poly else 0):
        left = x + STRIP + finger * pitch
        box(cell, "poly", left, poly[0], left + length, poly[1])
    return [contact_strip(cell, x + k * pitch, y, y + width) for k in range(fingers + 1)]


def tap_ring(cell, x0, y0, x1, y1, implant, well=False):
    """Draw a contacted tap ring with met1 on it; return its bottom side's met1."""
    across = [(x0, y0, x1, y0 + STRIP), (x0, y1 - STRIP, x1, y1)]
    upright = [(x0, y0, x0 + STRIP, y1), (x1 - STRIP, y0, x1, y1)]
    for side in across + upright:
        box(cell, "tap", *side)
        box(cell, implant, *grow(side, IMPLANT))
        box(cell, "met1", *side)
    for side in across:
        box(cell, "li", *grow(side, 0, -0.06))
    for side in upright:
        box(cell, "li", *grow(side, -0.06, 0))

    # keep corner licons 0.12 inside the tap along the side (licon.7)
    for side in across:
        licons = cuts(cell, "licon", x0 + 0.12, side[1] + 0.06, x1 - 0.12, side[3] - 0.06)
        cuts(cell, "mcon", licons[0] - 0.08, licons[1], licons[2] + 0.08, licons[3])
    for side in upright:
        contact_strip(cell, side[0], y0 + 0.46, y1 - 0.46)
    if well:
        box(cell, "nwell", *grow((x0, y0, x1, y1), 0.18))
    return across[0]


def poly_resistor(cell, x, y, width, length):
    """Draw a vertical res_high_po with its two contacted heads; return the heads' met1 (low, high)."""
    head = 2.08
    top = y + 2 * head + length
    body = box(cell, "poly", x, y, x + width, top)
    box(cell, "poly_res", x, y + head, x + width, y + head + length)
    box(cell, "rpm", *grow(body, 0.2))
    box(cell, "psdm", *grow(body, 0.2))
    box(cell, "npc", *grow(body, 0.095))
    heads = []
    for low, high, li_low, li_high in ((y + 0.08, y + head, y, y + head + 0.08),
                                       (top - head, top - 0.08, top - head - 0.08, top)):
        for slot in (0.255, width - 0.445):
            box(cell, "licon", x + slot, low, x + slot + 0.19, high)
        box(cell, "li", x, li_low, x + width, li_high)
        mcons = cuts(cell, "mcon", x + 0.11, li_low + 0.09, x + width - 0.11, li_high - 0.09)
        heads.append(box(cell, "met1", *grow(mcons, 0.06)))
    return heads


def mim_capacitor(cell, x, y, side):
    """Draw a cap_mim_m3_1: bottom plate met3, capm, via3 array, top plate met4; return (met3, met4)."""
    capm = box(cell, "capm", x, y, x + side, y + side)
    bottom = box(cell, "met3", *grow(capm, 0.2))
    cuts(cell, "via3", *grow(capm, -0.3))
    top = box(cell, "met4", *grow(capm, -0.195))
    return bottom, top


def load_rows(cell, row_b, units):
    """Draw the load units in two rows on shared poly above row_b, an all-vss
    dummy at each row end; join their gates (vbn) by a poly bar in the gap
    between the rows and tie each dummy's gate to its outer vss strip.
    Return the rows' strips (met1), the bar's met1, row a's y, the fingers
    of a row and the rows' end."""
    row_a = row_b + 6.8
    load_fingers = units // 2 + 2
    pitch = STRIP + LOAD_LENGTH
    load_end = load_fingers * pitch + STRIP
    strips_b = finger_row(cell, 0, row_b, LOAD_WIDTH, LOAD_LENGTH, load_fingers,
                          (row_b - END_CAP, row_a + LOAD_WIDTH + END_CAP))
    strips_a = finger_row(cell, 0, row_a, LOAD_WIDTH, LOAD_LENGTH, load_fingers)
    box(cell, "nsdm", *grow((0, row_b, load_end, row_a + LOAD_WIDTH), IMPLANT))

    bar_low, bar_high = row_b + 5.715, row_b + 5.885
    gate_first = STRIP + pitch
    gate_last = STRIP + (load_fingers - 2) * pitch + LOAD_LENGTH
    box(cell, "poly", gate_first, bar_low - 0.1, gate_last, bar_high + 0.1)
    box(cell, "npc", STRIP, bar_low - 0.1, load_end - STRIP, bar_high + 0.1)
    licons = cuts(cell, "licon", gate_first + 0.1, bar_low, gate_last - 0.1, bar_high)
    li = box(cell, "li", *grow(licons, 0.08, 0))
    bar = box(cell, "met1", *grow(cuts(cell, "mcon", *li), 0.06, 0.06))

    for gate, outer in ((STRIP, 0), (STRIP + (load_fingers - 1) * pitch, load_end - STRIP)):
        licons = cuts(cell, "licon", gate + 0.1, bar_low, gate + LOAD_LENGTH - 0.1, bar_high)
        box(cell, "li", min(licons[0] - 0.08, outer + 0.06), bar_low,
            max(licons[2] + 0.08, outer + 0.23), bar_high)
        box(cell, "li", outer + 0.06, row_b + 0.1, outer + 0.23, row_a + LOAD_WIDTH - 0.1)
        box(cell, "met1", outer, row_b, outer + STRIP, row_a + LOAD_WIDTH)
    return strips_b, strips_a, bar, row_a, load_fingers, load_end


def main(path):
    library = gdstk.Library("teak_cs", unit=1e-6, precision=5e-9)
    cell = library.new_cell("teak_cs")

    # draw the load: two rows of ten units on shared poly, an all-vss dummy at each row end
    print("teak_cs: load rows")
    row_b = 0.0
    strips_b, strips_a, vbn, row_a, load_fingers, load_end = load_rows(cell, row_b, LOAD_UNITS)

    # ring the load and Rz with p-tap (vss)
    print("teak_cs: p-tap ring")
    ring_p = (-1.5, -1.5, 32.49, 13.1)
    vss = tap_ring(cell, *ring_p, "psdm")

    # run sources to the ring (row b down, row a up) and drains onto met2 buses
    drain_buses = [box(cell, "met2", -6.5, 1.0, 23.3, 3.8), box(cell, "met2", -6.5, 7.8, 23.3, 10.6)]
    for strips, bus, ring_edge in ((strips_b, drain_buses[0], ring_p[1]),
                                   (strips_a, drain_buses[1], ring_p[3])):
        for number, strip in enumerate(strips):
            if number % 2 == 1 or number in (0, load_fingers):
                box(cell, "met1", strip[0], min(strip[1], ring_edge), strip[2], max(strip[3], ring_edge))
            else:
                via_array(cell, (strip[0], bus[1], strip[2], bus[3]), inset=(0.07, 0.1))

    # place Rz beside the load, o1 head up, z head down
    print("teak_cs: Rz")
    z_head, o1_head = poly_resistor(cell, 29.4, -0.3, RZ_WIDTH, RZ_LENGTH)

    # draw xm7's fingers; the pull-up shares their n-well
    print("teak_cs: xm7 and pull-up")
    cs_y = 16.1
    cs_pitch = STRIP + CS_LENGTH
    cs_end = CS_FINGERS * cs_pitch + STRIP
    cs_strips = finger_row(cell, 0, cs_y, CS_WIDTH, CS_LENGTH, CS_FINGERS,
                           (cs_y - 0.485, cs_y + CS_WIDTH + END_CAP))
    box(cell, "psdm", *grow((0, cs_y, cs_end, cs_y + CS_WIDTH), IMPLANT))
    box(cell, "lvtn", *grow((STRIP, cs_y, cs_end - STRIP, cs_y + CS_WIDTH), LVT))

    # join xm7's gates (o1) by a poly bar, its licons 0.235 clear of the p-diffusion (licon.9)
    box(cell, "poly", STRIP, cs_y - 0.485, cs_end - STRIP, cs_y - 0.135)
    licons = cuts(cell, "licon", STRIP + 0.1, cs_y - 0.405, cs_end - STRIP - 0.1, cs_y - 0.235)
    box(cell, "npc", *grow(licons, 0.1))
    li = box(cell, "li", *grow(licons, 0.08, 0))
    mcons = cuts(cell, "mcon", *li)
    o1 = box(cell, "met1", -2.01, cs_y - 0.5, mcons[2] + 0.06, cs_y - 0.14)

    # draw the pull-up xmpu: source vdd, gate pdb (head on top), drain o1
    pullup_x, pullup_y = -3.3, cs_y + 0.5
    pullup = finger_row(cell, pullup_x, pullup_y, PULLUP_WIDTH, PULLUP_LENGTH, 1,
                        (pullup_y - END_CAP, pullup_y + PULLUP_WIDTH + 0.485))
    box(cell, "psdm", *grow((pullup_x, pullup_y, pullup_x + 2 * STRIP + PULLUP_LENGTH, pullup_y + PULLUP_WIDTH), IMPLANT))
    gate = (pullup_x + STRIP, pullup_x + STRIP + PULLUP_LENGTH)
    head_low = pullup_y + PULLUP_WIDTH + 0.235
    licons = cuts(cell, "licon", gate[0] + 0.05, head_low, gate[1] - 0.05, head_low + 0.17)
    box(cell, "npc", *grow(licons, 0.1))
    li = box(cell, "li", *grow(licons, 0.08, 0))
    pdb = box(cell, "met1", *grow(cuts(cell, "mcon", *li), 0.06, 0.03))
    box(cell, "met1", pullup[1][0], o1[1], pullup[1][2], pullup[1][3])

    # ring the n-well with n-tap (vdd); sources up to its top side, the pull-up's to its left side
    print("teak_cs: n-tap ring")
    ring_n = (-4.7, 14.6, 15.9, 31.9)
    vdd = tap_ring(cell, *ring_n, "nsdm", well=True)
    for strip in cs_strips[0::2]:
        box(cell, "met1", strip[0], strip[1], strip[2], ring_n[3])
    box(cell, "met1", ring_n[0], pullup[0][1], pullup[0][2], pullup[0][3])

    # collect out: xm7's drains onto a met2 bus, a trunk down the left to the load buses
    print("teak_cs: out and o1 wiring")
    out_bus = box(cell, "met2", -6.5, 21.35, 35.0, 25.35)
    for strip in cs_strips[1::2]:
        via_array(cell, (strip[0], out_bus[1], strip[2], out_bus[3]), inset=(0.07, 0.1))
    out = box(cell, "met2", -6.5, 1.0, -5.5, 25.35)

    # route o1 from the gate bar to Rz's head in met2, over both rings, clear of Cc
    via_array(cell, (12.0, o1[1], o1[2], o1[3]))
    box(cell, "met2", 12.0, o1[1], o1_head[2], o1[3])
    box(cell, "met2", o1_head[0], o1_head[1], o1_head[2], o1[3])
    via_array(cell, o1_head)

    # place Cc right of the devices: bottom plate (out) met3, top plate (z) met4
    print("teak_cs: Cc")
    plate, top_plate = mim_capacitor(cell, 35.2, -1.3, CC_SIDE)

    # tie out's bus to the bottom plate through a met3 tab outside capm
    box(cell, "met3", 33.6, out_bus[1], plate[0] + 0.5, out_bus[3])
    via_array(cell, (33.6, out_bus[1], plate[0], out_bus[3]), ("via2",))

    # lift z from Rz's low head to a landing 1.4 clear of the MIM (capm.2b, capm.11), strap it to the top plate in met4
    via_array(cell, z_head)
    landing = box(cell, "met3", 32.6, z_head[1], plate[0] - 1.4, z_head[3])
    box(cell, "met2", z_head[0], z_head[1], landing[2], z_head[3])
    via_array(cell, landing, ("via2", "via3"))
    box(cell, "met4", landing[0], z_head[1], top_plate[0] + 0.5, z_head[3])

    # label the ports in the schematic's order, each at its shape's centre
    for text, rect, layer in (("vdd", vdd, "met1"), ("vss", vss, "met1"), ("pdb", pdb, "met1"),
                              ("o1", o1, "met1"), ("out", out, "met2"), ("vbn", vbn, "met1")):
        label(cell, layer, text, (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)

    write(library, cell, path)


if __name__ == "__main__":
    main(sys.argv[1])
