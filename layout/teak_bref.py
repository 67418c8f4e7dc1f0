# teak_bref layout

import sys

import gdstk

from sky130 import (BAR_CUT, BAR_METAL, BAR_NPC, BAR_POLY, IMPLANT, STRIP, box, cuts, finger_row, label, rings, snap,
                    stack, write)

WIRE = 0.3
WELL = 0.18

# rings, outer edges: p-tap round the NMOS and resistors, n-tap round the PMOS
P_RING = (0.0, 0.0, 46.27, 9.19)
N_RING = (0.0, 10.03, 46.27, 23.49)

# core row, nfet_01v8_lvt W=4 L=2: the K = 8 units round xmn1, xmsn at the right end;
# gates on bias are contacted to the bar above the row, gates on vss to the line below
CORE_X, CORE_Y = 1.54, 3.5
CORE_STRIPS = ["vss", "resistor_top", "mirror", "resistor_top", "mirror", "resistor_top", "ref_sense", "bias",
               "resistor_top", "mirror", "resistor_top", "mirror", "resistor_top", "vss", "startup"]
CORE_GATES = [
    ("end dummy", "vss"),
    ("xmn2a", "bias"),
    ("xmn2b", "bias"),
    ("xmn2c", "bias"),
    ("xmn2d", "bias"),
    ("dummy", "vss"),
    ("xmn1", "bias"),
    ("dummy", "vss"),
    ("xmn2e", "bias"),
    ("xmn2f", "bias"),
    ("xmn2g", "bias"),
    ("xmn2h", "bias"),
    ("end dummy", "vss"),
    ("xmsn", "bias"),
]
CORE_BUSES = {"ref_sense": 4.1, "resistor_top": 4.9, "mirror": 5.9, "startup": 6.8}

# mirror row, pfet_01v8_lvt W=8 L=4: P2 P3 P3 P1 P1 P3 D P2 between end dummies;
# gates on mirror are contacted to the bar below the row, gates on vdd to the line above
MIRROR_X, MIRROR_Y = 1.54, 11.75
MIRROR_STRIPS = ["vdd", "mirror", "vdd", "iref", "vdd", "bias", "vdd", "iref", "vdd", "mirror", "vdd"]
MIRROR_GATES = [
    ("end dummy", "vdd"),
    ("xmp2a", "mirror"),
    ("xmp3a", "mirror"),
    ("xmp3b", "mirror"),
    ("xmp1a", "mirror"),
    ("xmp1b", "mirror"),
    ("xmp3c", "mirror"),
    ("dummy", "vdd"),
    ("xmp2b", "mirror"),
    ("end dummy", "vdd"),
]
IREF_BUS = 19.0

# resistors, res_high_po W=0.35 with 2.08 heads: xr and xrs in one line, xrsu above xrs
HEAD = 2.08
R_WIDTH = 0.35
XR = (1.1, 1.4, 27.57)
XRS = (33.33, 1.4, 2.0)
XRSU = (37.3, 3.55, 2.0)

# start-up group: pull-down row (xmcn xmcs, xmin) level with the core row's top, xmsu under it,
# the small PMOS row (xmpu, xmcp, xmip) above the mirror row
PULL_Y = 7.08
XMSU_X, XMSU_Y = 34.77, 5.25
SMALL_Y = 21.4

# risers in met2 from the small PMOS row to the start-up group
STARTUP_X = 39.06
PDB_X = 42.445
PD_X = 43.09


def width(gates, length):
    """Width of a finger row's diffusion."""
    return snap(gates * length + (gates + 1) * STRIP)


def head(cell, shape, number, side):
    """Contact one gate beyond the diffusion on one side; return its centre."""
    left, right = shape.gates[number]
    centre = snap((left + right) / 2)
    reach, cut = shape.band(side, (0, BAR_POLY[1])), shape.band(side, BAR_CUT)
    box(cell, "poly", left, reach[0], right, reach[1])
    box(cell, "licon", centre - 0.085, cut[0], centre + 0.085, cut[1])
    box(cell, "li", centre - 0.165, cut[0], centre + 0.165, cut[1])
    box(cell, "mcon", centre - 0.085, cut[0], centre + 0.085, cut[1])
    return centre


def heads(cell, shape, numbers, side, reach=()):
    """Contact gates on one side, join them with first metal reaching the x in reach; return its y."""
    centres = [head(cell, shape, number, side) for number in numbers]
    metal, npc = shape.band(side, BAR_METAL), shape.band(side, BAR_NPC)
    ends = centres + list(reach)
    box(cell, "met1", min(ends) - 0.145, metal[0], max(ends) + 0.145, metal[1])
    box(cell, "npc", min(centres) - 0.185, npc[0], max(centres) + 0.185, npc[1])
    return snap(sum(metal) / 2)


def strap(cell, x, y0, y1):
    """Run first metal along a strip at x from y0 to y1."""
    box(cell, "met1", x - 0.135, y0, x + 0.135, y1)


def via(cell, x, y):
    """Drop a via from met2 to met1 at (x, y), with first metal enclosing it at the ends."""
    stack(cell, x, y, "met1", "met2")
    box(cell, "met1", x - 0.135, y - 0.16, x + 0.135, y + 0.16)


def wire(cell, x0, y0, x1, y1):
    """Draw a straight met2 wire between two points, its ends 0.09 past a via there."""
    half, end = WIRE / 2, 0.165
    across, along = (half, end) if x0 == x1 else (end, half)
    box(cell, "met2", min(x0, x1) - across, min(y0, y1) - along, max(x0, x1) + across, max(y0, y1) + along)


def pad(cell, x, y):
    """Draw a 1 x 1 um met2 port pad centred on (x, y); return its centre."""
    box(cell, "met2", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    return snap(x), snap(y)


def bus(cell, shape, nets, net, y, reach=()):
    """Join a row's strips of one net with a met2 bus at y that also reaches the x in reach."""
    places = [x for x, name in zip(shape.strips, nets) if name == net]
    for x in places:
        stack(cell, x, y, "met1", "met2")
    ends = places + list(reach)
    wire(cell, min(ends), y, max(ends), y)


def resistor(cell, x, y, length):
    """Draw a horizontal res_high_po W=0.35 from x with its centre line on y; return its heads' met1 (left, right)."""
    end = x + 2 * HEAD + length
    half = R_WIDTH / 2
    box(cell, "poly", x, y - half, end, y + half)
    box(cell, "poly_res", x + HEAD, y - half, end - HEAD, y + half)
    box(cell, "npc", x - 0.095, y - half - 0.095, end + 0.095, y + half + 0.095)
    metals = []
    for low, high, li_low, li_high in ((x + 0.08, x + HEAD, x, x + HEAD + 0.08),
                                       (end - HEAD, end - 0.08, end - HEAD - 0.08, end)):
        box(cell, "licon", low, y - 0.095, high, y + 0.095)
        box(cell, "li", li_low, y - half, li_high, y + half)
        mcons = cuts(cell, "mcon", li_low + 0.09, y - 0.085, li_high - 0.09, y + 0.085)
        metals.append(box(cell, "met1", mcons[0] - 0.06, y - 0.125, mcons[2] + 0.06, y + 0.125))
    return metals


def implant(cell, x0, x1, y):
    """Draw rpm over a line of resistors, 1.27 wide, and psdm over their poly; both 0.2 past their ends."""
    box(cell, "rpm", x0 - 0.2, y - 0.635, x1 + 0.2, y + 0.635)
    box(cell, "psdm", x0 - 0.2, y - R_WIDTH / 2 - 0.2, x1 + 0.2, y + R_WIDTH / 2 + 0.2)


def main(path):
    library = gdstk.Library("teak_bref")
    cell = library.new_cell("teak_bref")
    ports = {}

    # draw the rings; the n-well holds every PMOS
    print("teak_bref: p-tap ring round the NMOS and resistors, n-tap ring and n-well round the PMOS")
    (p_left, p_bottom, p_right, p_top), (n_left, n_bottom, n_right, n_top) = rings(cell, P_RING, N_RING, WELL)
    ports["vss"] = ("met1", p_left, (p_bottom + p_top) / 2)
    ports["vdd"] = ("met1", n_left, (n_bottom + n_top) / 2)

    # draw the core row: bias bar above, reaching xmcn's drain; vss line below, reaching the ring
    print("teak_bref: core row, K = 8 units round xmn1, dummies, xmsn")
    core = finger_row(cell, CORE_X, CORE_Y, 4, 2, len(CORE_GATES), "n", lvt=True)
    pull_x = snap(STARTUP_X + 0.145 - width(2, 1))
    bias = [number for number, (_, net) in enumerate(CORE_GATES) if net == "bias"]
    grounded = [number for number, (_, net) in enumerate(CORE_GATES) if net == "vss"]
    bias_y = heads(cell, core, bias, "top", (core.strips[7], pull_x + 0.145))
    vss_y = heads(cell, core, grounded, "bottom", (p_left, core.strips[13]))
    strap(cell, core.strips[7], CORE_Y + 2, bias_y)
    for number in (0, 13):
        strap(cell, core.strips[number], vss_y, CORE_Y + 2)
    for net in ("ref_sense", "resistor_top", "mirror"):
        bus(cell, core, CORE_STRIPS, net, CORE_BUSES[net])

    # draw the mirror row: mirror bar below, reaching the P2 drains; vdd line above, reaching the ring
    print("teak_bref: mirror row, P2 P3 P3 P1 P1 P3 D P2 between end dummies")
    mirror = finger_row(cell, MIRROR_X, MIRROR_Y, 8, 4, len(MIRROR_GATES), "p", lvt=True)
    gated = [number for number, (_, net) in enumerate(MIRROR_GATES) if net == "mirror"]
    tied = [number for number, (_, net) in enumerate(MIRROR_GATES) if net == "vdd"]
    mirror_y = heads(cell, mirror, gated, "bottom", (mirror.strips[1], mirror.strips[9]))
    vdd_y = heads(cell, mirror, tied, "top", (n_left, n_right))
    for x, net in zip(mirror.strips, MIRROR_STRIPS):
        if net == "mirror":
            strap(cell, x, mirror_y, MIRROR_Y + 4)
        if net == "vdd":
            strap(cell, x, MIRROR_Y + 4, vdd_y)
    bus(cell, mirror, MIRROR_STRIPS, "iref", IREF_BUS, (n_left,))
    ports["iref"] = ("met2", *pad(cell, n_left + 0.35, IREF_BUS))

    # join the rows: mirror up from the core bus to the bar, bias down from the foot of P1's drain to the bar
    print("teak_bref: mirror and bias between the rows")
    x = core.strips[11]
    wire(cell, x, CORE_BUSES["mirror"], x, mirror_y)
    via(cell, x, mirror_y)
    x, y = mirror.strips[5], MIRROR_Y + 0.55
    stack(cell, x, y, "met1", "met2")
    wire(cell, x, y, x, bias_y)
    via(cell, x, bias_y)

    # draw the resistors; rpm and psdm span each line
    print("teak_bref: xr and xrs in one line, xrsu above xrs")
    xr = resistor(cell, *XR)
    xrs = resistor(cell, *XRS)
    xrsu = resistor(cell, *XRSU)
    implant(cell, XR[0], XRS[0] + 2 * HEAD + XRS[2], XR[1])
    implant(cell, XRSU[0], XRSU[0] + 2 * HEAD + XRSU[2], XRSU[1])

    # tie the resistors: resistor_top and ref_sense down from the core buses, the vss heads to the ring
    x = snap((xr[0][0] + xr[0][2]) / 2)
    wire(cell, x, CORE_BUSES["resistor_top"], x, XR[1])
    wire(cell, x, CORE_BUSES["resistor_top"], core.strips[1], CORE_BUSES["resistor_top"])
    via(cell, x, XR[1])
    x = snap((xrs[0][0] + xrs[0][2]) / 2)
    wire(cell, core.strips[6], CORE_BUSES["ref_sense"], x, CORE_BUSES["ref_sense"])
    wire(cell, x, CORE_BUSES["ref_sense"], x, XRS[1])
    via(cell, x, XRS[1])
    ports["ref_sense"] = ("met2", x, CORE_BUSES["ref_sense"])
    for metal in (xr[1], xrs[1]):
        box(cell, "met1", metal[0], p_bottom, metal[0] + 0.3, metal[3])
    x = snap(XRSU[0] + 0.7)
    box(cell, "met1", x, xrs[1][1], x + 0.3, xrsu[0][3])

    # draw xmsu: drain mirror on the left, su_sense on the right, gate contacted below
    print("teak_bref: start-up group")
    xmsu = finger_row(cell, XMSU_X, XMSU_Y, 0.42, 8, 1, "n")
    gate_y = heads(cell, xmsu, (0,), "bottom")
    x = xmsu.strips[0]
    wire(cell, core.strips[11], CORE_BUSES["mirror"], x, CORE_BUSES["mirror"])
    wire(cell, x, CORE_BUSES["mirror"], x, XMSU_Y + 0.21)
    via(cell, x, XMSU_Y + 0.21)
    x = xmsu.strips[1]
    strap(cell, x, XRSU[1] - 0.125, XMSU_Y + 0.42)
    ports["su_sense"] = ("met1", x, XMSU_Y - 0.6)

    # join xmsu's gate to the start-up riser
    via(cell, STARTUP_X, gate_y)

    # draw the pd pull-downs: xmcn (bias) and xmcs (startup) share a vss strip; xmin (pdb) beside them
    pull = finger_row(cell, pull_x, PULL_Y, 0.42, 1, 2, "n")
    inverter = finger_row(cell, PDB_X + 0.145 - width(1, 1), PULL_Y, 0.42, 1, 1, "n")
    pd_y = heads(cell, pull, (0, 1), "bottom", (PD_X,))
    heads(cell, inverter, (0,), "bottom")
    strap(cell, pull.strips[0], PULL_Y, bias_y)
    for x in (pull.strips[1], inverter.strips[0]):
        strap(cell, x, PULL_Y, p_top)
    via(cell, PD_X, pd_y)

    # run startup: xmsn's drain to the riser over xmcs's drain
    y = CORE_BUSES["startup"]
    stack(cell, core.strips[14], y, "met1", "met2")
    wire(cell, core.strips[14], y, STARTUP_X, y)
    via(cell, STARTUP_X, PULL_Y + 0.21)
    via(cell, PDB_X, PULL_Y + 0.21)

    # draw the small PMOS row: xmpu (pd, startup), xmcp (pdb, mirror), xmip (pd, pdb); sources down to the vdd line
    xmpu = finger_row(cell, STARTUP_X + 0.145 - width(1, 16), SMALL_Y, 0.42, 16, 1, "p")
    xmcp = finger_row(cell, mirror.strips[9] - 0.145, SMALL_Y, 0.42, 1, 1, "p")
    xmip = finger_row(cell, PDB_X - 0.145, SMALL_Y - 0.42, 0.84, 1, 1, "p")
    box(cell, "psdm", xmcp.right, SMALL_Y - 0.42 - IMPLANT, xmip.left, SMALL_Y + 0.42 + IMPLANT)
    for x, bottom in ((xmpu.strips[0], SMALL_Y), (xmcp.strips[1], SMALL_Y), (xmip.strips[1], SMALL_Y - 0.42)):
        strap(cell, x, vdd_y, bottom + 0.3)
    pd_top = heads(cell, xmpu, (0,), "top")
    heads(cell, xmip, (0,), "top")
    heads(cell, xmcp, (0,), "top", (xmip.strips[0],))
    strap(cell, xmip.strips[0], SMALL_Y - 0.42, pd_top)
    x = snap(sum(xmpu.gates[0]) / 2)
    for end in (x, PD_X):
        via(cell, end, pd_top)
    wire(cell, x, pd_top, PD_X, pd_top)

    # draw the risers: startup down to the head of xmsu's gate, pdb to its pad, pd to the pull-downs' bar,
    # mirror from the top of P2b's drain up to xmcp
    print("teak_bref: risers and port pads")
    x, y = mirror.strips[9], MIRROR_Y + 7.7
    for column, top, bottom in ((STARTUP_X, SMALL_Y + 0.21, gate_y), (PDB_X, SMALL_Y - 0.21, p_bottom),
                                (PD_X, pd_top, pd_y), (x, SMALL_Y + 0.21, y)):
        wire(cell, column, bottom, column, top)
    for column, top in ((STARTUP_X, SMALL_Y + 0.21), (PDB_X, SMALL_Y - 0.21), (x, SMALL_Y + 0.21)):
        via(cell, column, top)
    stack(cell, x, y, "met1", "met2")
    ports["pd"] = ("met2", *pad(cell, PD_X, N_RING[3] - 0.5))
    ports["pdb"] = ("met2", *pad(cell, PDB_X, P_RING[1] + 0.5))

    # label the ports in the schematic's order, then the two sense nets
    for net in ("vdd", "vss", "pd", "pdb", "iref", "su_sense", "ref_sense"):
        label(cell, ports[net][0], net, *ports[net][1:])

    # write the library
    write(library, cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/teak_bref.gds")
