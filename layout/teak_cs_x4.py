# teak_cs_x4 layout: the x4 second stage, drawn with teak_cs's device shapes

import sys

import gdstk

from sky130 import END_CAP, IMPLANT, LVT, STRIP, box, cuts, finger_row as gate_row, label, write
from teak_cs import finger_row, grow, load_rows, mim_capacitor, poly_resistor, tap_ring, via_array

# sizes from netlist/teak_cs_x4.spice
CS_WIDTH, CS_LENGTH, CS_FINGERS = 17.0, 1.0, 10
LOAD_WIDTH, LOAD_LENGTH, LOAD_UNITS = 4.8, 2.0, 48
CAP_WIDTH, CAP_LENGTH, CAPS = 20.0, 12.0, 5
PULLUP_WIDTH, PULLUP_LENGTH = 1.0, 1.0
RZ_WIDTH, RZ_LENGTH = 1.41, 8.0
CC_SIDE = 38.0

# floor, bottom up: capacitor ring, load ring on its top side, then xm7's n-well
# ring with Rz above it beside the MIM; out runs down the left edge, vbn the right
CAP_Y = 1.5
SHARED = 23.5
LEFT, RIGHT = -1.5, 63.24
OUT_X = -6.5
VBN_X = 60.6
RZ_X = 9.0
CC_X = 18.2


def main(path):
    library = gdstk.Library("teak_cs_x4", unit=1e-6, precision=5e-9)
    cell = library.new_cell("teak_cs_x4")

    # draw the vbn gate capacitors as one row of five lvt gates, their bar on top
    print("teak_cs_x4: vbn capacitors")
    caps = gate_row(cell, 0, CAP_Y, CAP_WIDTH, CAP_LENGTH, CAPS, "n", lvt=True, top=range(CAPS))
    bar_left, bar_right, bar_y = caps.bar["top"]
    cap_bar = box(cell, "met1", bar_left, bar_y - 0.145, VBN_X + 0.4, bar_y + 0.145)

    # ring the capacitors with p-tap (vss), their strips down to it; the load's ring shares its top side
    print("teak_cs_x4: p-tap rings")
    vss = tap_ring(cell, LEFT, 0, RIGHT, SHARED + STRIP, "psdm")
    for x in caps.strips:
        box(cell, "met1", x - 0.135, 0, x + 0.135, CAP_Y + 1.0)

    # draw the load: two rows of 24 units on shared poly, an all-vss dummy at each row end,
    # their gates (vbn) joined by a poly bar in the gap between the rows
    print("teak_cs_x4: load rows")
    row_b = SHARED + 1.5
    strips_b, strips_a, load_bar, row_a, load_fingers, load_end = load_rows(cell, row_b, LOAD_UNITS)
    ring_load = (LEFT, SHARED, RIGHT, row_a + LOAD_WIDTH + 1.5)
    tap_ring(cell, *ring_load, "psdm")

    # run sources to the rings (row b down, row a up) and drains onto 0.5 um met2 buses at the rows' outer
    # edges, away from the vbn bar between them (1.2 um buses extracted 24.4 fF out to vbn, these 22.8 fF)
    out_buses = [box(cell, "met2", OUT_X, row_b + 0.4, load_end - 4.4, row_b + 0.9),
                 box(cell, "met2", OUT_X, row_a + 3.9, load_end - 4.4, row_a + 4.4)]
    for strips, bus, ring_edge in ((strips_b, out_buses[0], ring_load[1]), (strips_a, out_buses[1], ring_load[3])):
        for number, strip in enumerate(strips):
            if number % 2 == 1 or number in (0, load_fingers):
                box(cell, "met1", strip[0], min(strip[1], ring_edge), strip[2], max(strip[3], ring_edge))
            else:
                via_array(cell, (strip[0], bus[1], strip[2], bus[3]), inset=(0.07, 0.1))

    # take vbn from the load's bar up to met2 beyond the last unit, then down the right edge to the capacitors' bar
    print("teak_cs_x4: vbn")
    mid = (load_bar[1] + load_bar[3]) / 2
    via_array(cell, (load_bar[2] - 0.5, load_bar[1], load_bar[2], load_bar[3]), inset=(0.1, 0.07))
    box(cell, "met2", load_bar[2] - 0.6, mid - 0.15, VBN_X + 0.3, mid + 0.15)
    vbn = box(cell, "met2", VBN_X, cap_bar[1] - 0.1, VBN_X + 0.3, mid + 0.15)
    via_array(cell, (VBN_X, cap_bar[1], VBN_X + 0.3, cap_bar[3]), inset=(0.075, 0.07))

    # draw xm7's ten fingers, gate bar on top; the pull-up shares their n-well
    print("teak_cs_x4: xm7 and pull-up")
    cs_y = ring_load[3] + 3.0
    cs_top = cs_y + CS_WIDTH
    cs_end = CS_FINGERS * (STRIP + CS_LENGTH) + STRIP
    ring_n = (-4.7, cs_y - 1.5, cs_end + 1.29, cs_top + 1.5)
    cs_strips = finger_row(cell, 0, cs_y, CS_WIDTH, CS_LENGTH, CS_FINGERS, (cs_y - END_CAP, cs_top + 0.485))
    box(cell, "psdm", *grow((0, cs_y, cs_end, cs_top), IMPLANT))
    box(cell, "lvtn", *grow((STRIP, cs_y, cs_end - STRIP, cs_top), LVT))

    # join xm7's gates (o1) by a poly bar, its licons 0.235 clear of the p-diffusion (licon.9)
    box(cell, "poly", STRIP, cs_top + 0.135, cs_end - STRIP, cs_top + 0.485)
    licons = cuts(cell, "licon", STRIP + 0.1, cs_top + 0.235, cs_end - STRIP - 0.1, cs_top + 0.405)
    box(cell, "npc", *grow(licons, 0.1))
    li = box(cell, "li", *grow(licons, 0.08, 0))
    mcons = cuts(cell, "mcon", *li)
    o1 = box(cell, "met1", -2.01, cs_top + 0.14, mcons[2] + 0.06, cs_top + 0.5)

    # draw the pull-up xmpu beside xm7's top: source vdd, gate pdb (head below), drain o1
    pullup_x, pullup_y = -3.3, cs_top - 0.5 - PULLUP_WIDTH
    pullup = finger_row(cell, pullup_x, pullup_y, PULLUP_WIDTH, PULLUP_LENGTH, 1,
                        (pullup_y - 0.485, pullup_y + PULLUP_WIDTH + END_CAP))
    box(cell, "psdm", *grow((pullup_x, pullup_y, pullup_x + 2 * STRIP + PULLUP_LENGTH, pullup_y + PULLUP_WIDTH), IMPLANT))
    gate = (pullup_x + STRIP, pullup_x + STRIP + PULLUP_LENGTH)
    head_high = pullup_y - 0.235
    licons = cuts(cell, "licon", gate[0] + 0.05, head_high - 0.17, gate[1] - 0.05, head_high)
    box(cell, "npc", *grow(licons, 0.1))
    li = box(cell, "li", *grow(licons, 0.08, 0))
    pdb = box(cell, "met1", *grow(cuts(cell, "mcon", *li), 0.06, 0.06))
    box(cell, "met1", pullup[1][0], pullup[1][1], pullup[1][2], o1[3])

    # ring the n-well with n-tap (vdd); xm7's sources down to its bottom side, the pull-up's to its left side
    print("teak_cs_x4: n-tap ring")
    vdd = tap_ring(cell, *ring_n, "nsdm", well=True)
    for strip in cs_strips[0::2]:
        box(cell, "met1", strip[0], ring_n[1], strip[2], strip[3])
    box(cell, "met1", ring_n[0], pullup[0][1], pullup[0][2], pullup[0][3])

    # collect out: xm7's drains onto a met2 bus, a trunk down the left edge to the load buses
    print("teak_cs_x4: out, o1 and z wiring")
    plate_x = CC_X - 0.2
    cs_bus = box(cell, "met2", OUT_X, cs_y + 6.5, plate_x + 0.5, cs_y + 10.5)
    for strip in cs_strips[1::2]:
        via_array(cell, (strip[0], cs_bus[1], strip[2], cs_bus[3]), inset=(0.07, 0.1))
    out = box(cell, "met2", OUT_X, out_buses[0][1], OUT_X + 1.0, cs_bus[3])

    # place Rz above xm7, o1 head down, z head up; o1 runs up from the gate bar in met2 over the ring
    o1_head, z_head = poly_resistor(cell, RZ_X, ring_n[3] + 1.5, RZ_WIDTH, RZ_LENGTH)
    via_array(cell, (o1_head[0], o1[1], o1_head[2], o1[3]))
    box(cell, "met2", o1_head[0], o1[1], o1_head[2], o1_head[3])
    via_array(cell, o1_head)

    # place Cc right of xm7 and Rz: bottom plate (out) met3, top plate (z) met4
    print("teak_cs_x4: Cc")
    plate, top_plate = mim_capacitor(cell, CC_X, ring_n[1] + 0.2, CC_SIDE)

    # tie xm7's out bus to the bottom plate through a met3 tab outside capm
    box(cell, "met3", plate[0] - 1.6, cs_bus[1], plate[0] + 0.5, cs_bus[3])
    via_array(cell, (plate[0] - 1.6, cs_bus[1], plate[0], cs_bus[3]), ("via2",))

    # lift z from Rz's high head to a landing 1.4 clear of the MIM (capm.2b, capm.11), strap it to the top plate in met4
    via_array(cell, z_head)
    landing = box(cell, "met3", plate[0] - 2.6, z_head[1], plate[0] - 1.4, z_head[3])
    box(cell, "met2", z_head[0], z_head[1], landing[2], z_head[3])
    via_array(cell, landing, ("via2", "via3"))
    box(cell, "met4", landing[0], z_head[1], top_plate[0] + 0.5, z_head[3])

    # label the ports in the schematic's order, each at its shape's centre
    for text, rect, layer in (("vdd", vdd, "met1"), ("vss", vss, "met1"), ("pdb", pdb, "met1"),
                              ("o1", o1, "met1"), ("out", out, "met2"), ("vbn", vbn, "met2")):
        label(cell, layer, text, (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)

    write(library, cell, path)


if __name__ == "__main__":
    main(sys.argv[1])
