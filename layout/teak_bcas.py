# teak_bcas layout

import math
import sys

import gdstk

from sky130 import box, column, cuts, finger_row, label, rings, snap, stack, write

BUS = 0.3
WELL = 0.18
PAD = 1.2
PORTS = ("vdd", "vss", "pd", "pdb", "iref", "vbn", "vbpc")

# sizes from netlist/teak_bcas.spice
UNIT_WIDTH, UNIT_LENGTH = 4.8, 2.0
CAP_WIDTH, CAP_LENGTH = 20.0, 12.0
REPLICA_WIDTH, REPLICA_LENGTH = 16.0, 0.5
CLAMP_WIDTH, CLAMP_LENGTH = 1.0, 1.0
STRIP_WIDTH, HEAD = 0.35, 2.08
RF_LENGTH, RB_LENGTH = 10.0, 20.5

# rings, outer edges
P_RING = (0.0, 0.0, 32.3, 45.9)
N_RING = (1.0, 1.0, 7.02, 19.74)

# unit row: dummy, xmb1 (iref), xmb2 (vbn), dummy; both dummies share a signal strip
UNIT_X, UNIT_Y = 11.3, 1.6
UNIT_NETS = ["vss", "iref", "vss", "vbpc", "vss"]

# capacitor row, turned so that its three gates stack above the unit row
CAP_Y = 7.9

# replica xmb3 and clamp xmc2 in the well; clamp xmc1 beside the unit row
REPLICA_X, REPLICA_Y = 1.94, 2.67
PULLUP_X, PULLUP_Y = 4.5, 8.0
CLAMP_X, CLAMP_Y = 22.3, 4.0

# poly strips: xrf low, the two halves of xrb above it
RF_X, RF_Y = 9.16, 1.1
RB_X, RB_Y = (8.16, 9.16), 16.4

# substrate tie from the p-tap ring's top side down to the well, x
SUBSTRATE_TIE = 6.5

# met2 tracks, y
TRACKS = {"iref": 2.4, "vbpc": 4.0, "pd": 5.565, "pdb": 9.565, "rb": 17.5, "vbn": 20.6}


def poly_strip(cell, x, y, length):
    """Draw a vertical res_high_po 0.35 wide with a contacted head at each end; return the heads' met1 (low, high)."""
    top = y + 2 * HEAD + length
    body = box(cell, "poly", x, y, x + STRIP_WIDTH, top)
    box(cell, "poly_res", x, y + HEAD, x + STRIP_WIDTH, y + HEAD + length)
    box(cell, "npc", body[0] - 0.095, body[1] - 0.095, body[2] + 0.095, body[3] + 0.095)
    heads = []
    for low, high, li_low, li_high in ((y + 0.08, y + HEAD, y, y + HEAD + 0.08),
                                       (top - HEAD, top - 0.08, top - HEAD - 0.08, top)):
        box(cell, "licon", x + 0.08, low, x + 0.27, high)
        box(cell, "li", x, li_low, x + STRIP_WIDTH, li_high)
        mcons = cuts(cell, "mcon", x + 0.09, li_low + 0.09, x + 0.26, li_high - 0.09)
        heads.append(box(cell, "met1", mcons[0] - 0.04, mcons[1] - 0.06, mcons[2] + 0.04, mcons[3] + 0.06))
    return heads


def via(cell, x, y):
    """Drop from a met2 track to the met1 below, on a met1 pad."""
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    stack(cell, x, y, "met1", "met2")


def track(cell, net, x0, x1):
    """Draw a met2 track of a net between two x."""
    y = TRACKS[net]
    box(cell, "met2", x0, y - BUS / 2, x1, y + BUS / 2)


def pad(cell, net, x, ports):
    """Draw a met2 port pad on a net's track, its left edge at x."""
    y = TRACKS[net]
    ports[net] = ("met2", x + PAD / 2, y)
    box(cell, "met2", x, y - PAD / 2, x + PAD, y + PAD / 2)


def main(path):
    library = gdstk.Library("teak_bcas")
    cell = library.new_cell("teak_bcas")
    ports = {}

    # draw the rings; the n-well holds both PMOS
    print("teak_bcas: p-tap ring round the block, n-tap ring and n-well round the PMOS")
    (p_left, p_bottom, p_right, p_top), (n_left, n_bottom, n_right, n_top) = rings(cell, P_RING, N_RING, WELL)
    ports["vss"] = ("met1", p_left, 30.0)
    ports["vdd"] = ("met1", (n_left + n_right) / 2, n_top)

    # tie the substrate above the well too: no n-diffusion of the capacitors lies 15 um from a p-tap (LU.2)
    tie = box(cell, "tap", SUBSTRATE_TIE, N_RING[3] + 0.66, SUBSTRATE_TIE + 0.34, P_RING[3])
    box(cell, "psdm", tie[0] - 0.125, tie[1] - 0.125, tie[2] + 0.125, tie[3])
    centre = SUBSTRATE_TIE + 0.17
    low, high = column(cell, "licon", centre, tie[1] + 0.06, P_RING[3] - 0.51)
    column(cell, "mcon", centre, low, high)
    box(cell, "li", centre - 0.085, low, centre + 0.085, p_top)
    box(cell, "met1", centre - 0.135, low, centre + 0.135, p_top)

    # draw the unit row: iref bar below, vbn bar above, dummies tied below
    print("teak_bcas: unit row, dummy xmb1 xmb2 dummy")
    unit = finger_row(cell, UNIT_X, UNIT_Y, UNIT_WIDTH, UNIT_LENGTH, 4, "n",
                      top=(2,), bottom=(1,), tied=(0, 3), tie_side="bottom")
    for x, net in zip(unit.strips, UNIT_NETS):
        if net == "vss":
            box(cell, "met1", x - 0.135, p_bottom, x + 0.135, UNIT_Y + 1.0)

    # tie xmb1's gate bar to its drain
    left, right, y = unit.bar["bottom"]
    box(cell, "met1", unit.strips[1] - 0.135, y - 0.145, right, UNIT_Y + 1.0)

    # draw the vbn capacitors as one row of three gates, then turn it so the gate bar faces left
    print("teak_bcas: vbn capacitors")
    caps = gdstk.Cell("caps")
    row = finger_row(caps, 0, 0, CAP_WIDTH, CAP_LENGTH, 3, "n", lvt=True, bottom=(0, 1, 2))
    cap_top = snap(CAP_Y + row.right)
    cell.add(gdstk.Reference(caps, (UNIT_X, cap_top), rotation=-math.pi / 2))
    cell.flatten()
    bar_low, bar_high, bar_x = row.bar["bottom"]
    cap_bar = (snap(UNIT_X + bar_x - 0.145), snap(cap_top - bar_high), snap(UNIT_X + bar_x + 0.145), snap(cap_top - bar_low))

    # run each capacitor strip (vss) right to the ring
    for strip in row.strips:
        y = cap_top - strip
        box(cell, "met1", UNIT_X + CAP_WIDTH - 1.0, y - 0.135, p_right, y + 0.135)

    # join xmb2's gate bar to the capacitor bar, down its left side
    left, right, y = unit.bar["top"]
    vbn = box(cell, "met1", cap_bar[0], y - 0.145, right, y + 0.145)
    box(cell, "met1", cap_bar[0], vbn[1], cap_bar[2], cap_bar[1] + 0.3)

    # draw clamp xmc1 (pd) beside the unit row: source to the ring, drain up to vbn
    print("teak_bcas: clamps")
    clamp = finger_row(cell, CLAMP_X, CLAMP_Y, CLAMP_WIDTH, CLAMP_LENGTH, 1, "n", top=(0,))
    box(cell, "met1", clamp.strips[0] - 0.135, p_bottom, clamp.strips[0] + 0.135, CLAMP_Y + 0.5)
    box(cell, "met1", clamp.strips[1] - 0.135, CLAMP_Y + 0.5, clamp.strips[1] + 0.135, vbn[3])
    box(cell, "met1", vbn[2] - 0.1, vbn[1], clamp.strips[1] + 0.135, vbn[3])

    # draw clamp xmc2 (pdb) in the well: source (right) to the ring, drain (left) down to vbpc's track
    pullup = finger_row(cell, PULLUP_X, PULLUP_Y, CLAMP_WIDTH, CLAMP_LENGTH, 1, "p", top=(0,))
    box(cell, "met1", pullup.strips[1], PULLUP_Y + 0.35, n_right, PULLUP_Y + 0.65)
    box(cell, "met1", pullup.strips[0] - 0.135, TRACKS["vbpc"] - 0.2, pullup.strips[0] + 0.135, PULLUP_Y + 0.5)

    # draw the replica xmb3: two fingers, sources rb outside, drain and gates vbpc
    print("teak_bcas: replica xmb3")
    replica = finger_row(cell, REPLICA_X, REPLICA_Y, REPLICA_WIDTH, REPLICA_LENGTH, 2, "p", lvt=True, bottom=(0, 1))
    left, right, y = replica.bar["bottom"]
    box(cell, "met1", replica.strips[1] - 0.135, y - 0.145, replica.strips[1] + 0.135, REPLICA_Y + 1.0)

    # draw the poly strips in one rpm and psdm
    print("teak_bcas: poly strips xrf and xrb")
    rf_low, rf_high = poly_strip(cell, RF_X, RF_Y, RF_LENGTH)
    rba_low, rba_high = poly_strip(cell, RB_X[0], RB_Y, RB_LENGTH)
    rbb_low, rbb_high = poly_strip(cell, RB_X[1], RB_Y, RB_LENGTH)
    implant = (RB_X[0] - 0.46, RF_Y - 0.2, RB_X[1] + STRIP_WIDTH + 0.46, RB_Y + 2 * HEAD + RB_LENGTH + 0.2)
    box(cell, "rpm", *implant)
    box(cell, "psdm", *implant)

    # join xrb's halves at the top, its vdd end to the well's ring, xrf's vbn end to the capacitor bar
    box(cell, "met1", rba_high[0], rba_high[1], rbb_high[2], rba_high[1] + 0.5)
    box(cell, "met1", n_right, rba_low[1] + 0.6, rba_low[2], rba_low[1] + 0.9)
    box(cell, "met1", rf_high[0], rf_high[1] + 1.0, cap_bar[2], rf_high[1] + 1.3)

    # wire the met2 tracks
    print("teak_bcas: met2 tracks and port pads")
    xmb1_drain, xmb2_drain = unit.strips[1], unit.strips[3]
    track(cell, "iref", P_RING[0] + 0.4, xmb1_drain + 0.2)
    for x in (rf_low[0] + 0.125, xmb1_drain):
        via(cell, x, TRACKS["iref"])
    pad(cell, "iref", P_RING[0] + 0.4, ports)

    track(cell, "vbpc", replica.strips[1] - 0.2, P_RING[2] - 0.4)
    for x in (replica.strips[1], pullup.strips[0], xmb2_drain):
        via(cell, x, TRACKS["vbpc"])
    pad(cell, "vbpc", P_RING[2] - 0.4 - PAD, ports)

    gate = (clamp.bar["top"][0] + clamp.bar["top"][1]) / 2
    track(cell, "pd", P_RING[0] + 0.4, gate + 0.2)
    via(cell, gate, TRACKS["pd"])
    pad(cell, "pd", P_RING[0] + 0.4, ports)

    gate = (pullup.bar["top"][0] + pullup.bar["top"][1]) / 2
    track(cell, "pdb", P_RING[0] + 0.4, gate + 0.2)
    via(cell, gate, TRACKS["pdb"])
    pad(cell, "pdb", P_RING[0] + 0.4, ports)

    track(cell, "rb", replica.strips[0] - 0.2, rbb_low[0] + 0.325)
    for x in (replica.strips[0], replica.strips[2], rbb_low[0] + 0.125):
        via(cell, x, TRACKS["rb"])

    track(cell, "vbn", cap_bar[0] - 0.055, P_RING[2] - 0.4)
    via(cell, (cap_bar[0] + cap_bar[2]) / 2, TRACKS["vbn"])
    pad(cell, "vbn", P_RING[2] - 0.4 - PAD, ports)

    # label the ports in the schematic's order, and rb for the headroom bench
    for net in PORTS:
        label(cell, ports[net][0], net, *ports[net][1:])
    label(cell, "met2", "rb", 6.0, TRACKS["rb"])

    # write the library
    write(library, cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/teak_bcas.gds")
