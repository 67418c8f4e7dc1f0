# teak_buffer macro

import math
import os
import sys

import gdstk

from sky130 import box, label, snap, stack, write

WIDE = 0.4
PORTS = ("vdd", "vss", "in", "fb", "out", "pd")
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

# blocks: origin of the block's own (0, 0), and its turn; teak_bref is turned
# half round, teak_cs mirrored left to right, so their pins face their neighbours
PLACES = {
    "teak_bref": ((46.45, 26.17), "half"),
    "teak_bcas": ((49.725, 2.625), "none"),
    "teak_ota": ((100.62, 4.565), "none"),
    "teak_cs": ((115.62, 62.5), "mirror"),
}


def place(name, x, y):
    """A point of a block's own layout in macro coordinates."""
    (dx, dy), turn = PLACES[name]
    if turn == "half":
        x, y = -x, -y
    elif turn == "mirror":
        x = -x
    return snap(dx + x), snap(dy + y)


def wire(cell, layer, points, width=WIDE):
    """Draw a straight route through points, each leg a rectangle reaching past its corners."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{layer} leg {x0, y0} to {x1, y1} is not straight")
        box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def drop(cell, x, y, low, high):
    """Join metal low to metal high at one point: the cuts, pads between, and a pad on each end metal."""
    stack(cell, x, y, low, high)
    for metal in (low, high):
        if metal != "met1":
            box(cell, metal, x - WIDE / 2, y - WIDE / 2, x + WIDE / 2, y + WIDE / 2)


def main(path):
    folder = os.path.dirname(os.path.abspath(path))
    library = gdstk.Library("teak_buffer")
    top = library.new_cell("teak_buffer")
    pins = {}

    # place the four drawn blocks
    for name, ((x, y), turn) in PLACES.items():
        print(f"teak_buffer: placing {name} ({turn})")
        block = gdstk.read_gds(os.path.join(folder, f"{name}.gds"))
        for cell in block.cells:
            library.add(cell)
        rotation = math.pi if turn in ("half", "mirror") else 0
        top.add(gdstk.Reference(block[name], (x, y), rotation=rotation, x_reflection=turn == "mirror"))

    def pin(net, layer, x0, y0, x1, y1):
        rect = box(top, layer, x0, y0, x1, y1)
        label(top, layer, net, (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)
        pins[net] = (layer, rect)

    # pd: a pin under the reference's pd pad, on along the bottom to teak_bcas
    print("teak_buffer: pd, iref, pdb between the bias blocks")
    x, y = place("teak_bref", 43.09, 22.99)
    pin("pd", "met2", x - 0.5, 0, x + 0.5, y)
    target = place("teak_bcas", 1.0, 5.565)
    drop(top, x, 1.0, "met2", "met3")
    wire(top, "met3", [(x, 1.0), (48.6, 1.0), (48.6, target[1]), target])
    drop(top, *target, "met2", "met3")

    # iref: met2 through the gap
    start, target = place("teak_bref", 0.52, 19.0), place("teak_bcas", 1.0, 2.4)
    wire(top, "met2", [start, (47.2, start[1]), (47.2, target[1]), target])

    # pdb: over the reference to teak_bcas, and along the top edge down into teak_cs
    start, target = place("teak_bref", 42.445, 0.5), place("teak_bcas", 1.0, 9.565)
    drop(top, *start, "met2", "met4")
    wire(top, "met3", [start, (start[0], 27.5), (48.0, 27.5), (48.0, target[1]), target])
    drop(top, *target, "met2", "met3")
    head = place("teak_cs", -2.51, 17.92)
    wire(top, "met4", [start, (start[0], 100.5), (head[0], 100.5), head])
    drop(top, *head, "met1", "met4")
    box(top, "met1", head[0] - 0.16, head[1] - 0.13, head[0] + 0.16, head[1] + 0.13)  # the gate head is thinner than via1 needs

    # vbpc: met3 from teak_bcas's pad into the cascodes' gate bar
    print("teak_buffer: vbpc and vbn")
    start, target = place("teak_bcas", 31.3, 4.0), place("teak_ota", -13.0, 27.435)
    drop(top, *start, "met2", "met3")
    wire(top, "met3", [start, (82.6, start[1]), (82.6, target[1]), target])
    drop(top, *target, "met1", "met3")

    # vbn: met4 from teak_bcas's pad down to the tail's gate bar and up into the load's
    start = place("teak_bcas", 31.3, 20.6)
    tail, load = place("teak_ota", -5.5, -0.565), place("teak_cs", 24.5, 5.8)
    drop(top, *start, "met2", "met4")
    wire(top, "met4", [start, (83.4, start[1]), (83.4, tail[1]), tail])
    wire(top, "met4", [(83.4, start[1]), (83.4, 59.4), (load[0], 59.4), load])
    drop(top, *tail, "met1", "met4")
    drop(top, *load, "met1", "met4")

    # o1: straight up from the first stage's trunk into the CS gate's route
    print("teak_buffer: o1, in, fb, out")
    start, target = place("teak_ota", 2.5, 43.3), place("teak_cs", 12.5, 15.78)
    drop(top, *start, "met3", "met4")
    wire(top, "met4", [start, target])
    drop(top, *target, "met2", "met4")

    # in and fb: the pair's trunks run on down to the bottom edge
    for net, x, reach in (("in", -1.0, 14.8), ("fb", 1.0, 6.5)):
        low, high = place("teak_ota", x, 0), place("teak_ota", x, reach)
        pin(net, "met3", low[0] - 0.2, 0, low[0] + 0.2, high[1])

    # out: a met3 pin over the second stage's out trunk at the right edge
    low, high = place("teak_cs", -5.5, 10.0), place("teak_cs", -6.5, 20.0)
    pin("out", "met3", low[0], low[1], high[0], high[1])
    for y in range(int(low[1]) + 1, int(high[1])):
        stack(top, (low[0] + high[0]) / 2, y, "met2", "met3")

    # vss: ring to ring in met1 across the gaps, met4 up into teak_cs, a pin at the bottom
    print("teak_buffer: vss and vdd")
    left, right = place("teak_bref", 0.17, 6.0), place("teak_bcas", 0.17, 0)
    wire(top, "met1", [left, (right[0], left[1])], 0.3)
    left, right = place("teak_bcas", 32.13, 0), place("teak_ota", -11.47, 10.0)
    wire(top, "met1", [(left[0], right[1]), right], 0.3)
    start, target = place("teak_ota", -8.0, 24.97), place("teak_cs", 23.0, -1.355)
    drop(top, *start, "met1", "met4")
    wire(top, "met4", [start, target])
    drop(top, *target, "met1", "met4")
    ring = place("teak_ota", -8.0, -1.77)
    drop(top, *ring, "met1", "met3")
    pin("vss", "met3", ring[0] - 0.25, 0, ring[0] + 0.25, ring[1])

    # vdd: from the reference's n-ring through teak_bcas's, on to the first stage's
    # ring and from its far side up into teak_cs; a pin at the left edge
    start, well = place("teak_bref", 0.17, 17.0), place("teak_bcas", 4.01, 19.57)
    drop(top, *start, "met1", "met3")
    drop(top, *well, "met1", "met3")
    near, far = place("teak_ota", -16.07, 45.935), place("teak_ota", 16.07, 45.935)
    wire(top, "met3", [start, (well[0], start[1]), (well[0], near[1])])
    wire(top, "met3", [(WIDE / 2, near[1]), near])
    drop(top, *near, "met1", "met3")
    ring = place("teak_cs", -4.0, 14.745)
    drop(top, *far, "met1", "met3")
    wire(top, "met3", [far, (ring[0], far[1]), ring])
    drop(top, *ring, "met1", "met3")
    pin("vdd", "met3", 0, near[1] - 0.3, 2.0, near[1] + 0.3)

    # write the GDS
    write(library, top, path)
    (x0, y0), (x1, y1) = top.bounding_box()
    write_lef(os.path.join(os.path.dirname(folder), "lef", "teak_buffer.lef"), (x0, y0, x1, y1), pins)


def write_lef(path, extent, pins):
    """Write the macro's abstract: its size, the six pins, and every metal covered as an obstruction."""
    x0, y0, x1, y1 = extent
    if (x0, y0) != (0, 0):
        raise ValueError(f"the macro's lower left corner is at {x0, y0}, not at the origin")
    uses = {"vdd": "POWER", "vss": "GROUND"}
    directions = {"out": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO teak_buffer",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN teak_buffer 0 0 ;", f"  SIZE {x1:.3f} BY {y1:.3f} ;"]
    for net in PORTS:
        layer, (a, b, c, d) = pins[net]
        lines += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INPUT')} ;",
                  f"    USE {uses.get(net, 'SIGNAL')} ;", "    PORT", f"      LAYER {LEF_LAYERS[layer]} ;",
                  f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;", "    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in LEF_LAYERS.values():
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {x1:.3f} {y1:.3f} ;"]
    lines += ["  END", "END teak_buffer", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"teak_buffer: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/teak_buffer.gds")
