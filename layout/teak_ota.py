# teak_ota layout

import sys

import gdstk

from sky130 import STRIP, box, finger_row, label, rings, snap, stack, write

BUS = 0.3
TRUNK = 0.4
WELL = 0.18
PORTS = ("vdd", "vss", "inp", "inn", "o1", "s3", "s4", "vbn", "vbpc")

# met3 trunks, x; o1 and nd mirror each other about x = 0
TRUNKS = {"tail": 0.0, "inp": -1.0, "inn": 1.0, "nd": -2.5, "o1": 2.5, "s3": -5.0, "s4": 5.0}

# pair: A = xm1 (inp, drain o1), B = xm2 (inn, drain nd), a dummy at each end;
# A B B A over B A A B, the two rows point-symmetric with o1 and nd exchanged
PAIR = [
    # y, gates on the top bar (inp), on the bottom bar (inn), strip nets, dummy side, bus offsets
    (16.12, (1, 4), (2, 3), ["vss", "o1", "tail", "nd", "tail", "o1", "vss"], "top",
     {"vss": 0.8, "tail": 2.4, "nd": 4.0, "o1": 5.6}),
    (7.0, (2, 3), (1, 4), ["vss", "nd", "tail", "o1", "tail", "nd", "vss"], "bottom",
     {"vss": 6.2, "tail": 4.6, "o1": 3.0, "nd": 1.4}),
]

# tail: seven units xm0a..xm0g between two dummies; the right one shares tail
TAIL_Y = 0.0
TAIL_NETS = ["vss", "vss", "tail", "vss", "tail", "vss", "tail", "vss", "tail", "vss"]
TAIL_BUSES = {"vss": 1.0, "tail": 3.4}

# cascodes: xm5 (drain nd, source s3) left, xm6 (drain o1, source s4) right, one island each
CASCODE_Y = 28.0
CASCODE_GAP = 1.0
CASCODE_NETS = ["vdd"] + ["source", "drain"] * 8 + ["source", "vdd"]
CASCODE_BUSES = {"drain": 2.0, "source": 7.0, "vdd": 12.0}

# mirror: A = xm3 (s3), B = xm4 (s4), units of two fingers sharing a drain, A B B A;
# its end dummies lie wholly on vdd
MIRROR_Y = 44.12
MIRROR_NETS = ["vdd", "vdd", "s3", "vdd", "s4", "vdd", "s4", "vdd", "s3", "vdd", "vdd"]
MIRROR_BUSES = {"s3": 1.5, "s4": 3.5, "vdd": 5.5}

# rings, outer edges
P_RING = (-11.64, -1.94, 11.64, 25.14)
N_RING = (-16.24, 25.98, 16.24, 53.14)


def width(gates, length):
    """Width of a finger row's diffusion."""
    return snap(gates * length + (gates + 1) * STRIP)


def bus(cell, shape, nets, net, y, reach):
    """Join a row's strips of one net with a met2 bus at y that also reaches the x in reach."""
    places = [x for x, name in zip(shape.strips, nets) if name == net]
    for x in places:
        stack(cell, x, y, "met1", "met2")
    ends = places + list(reach)
    box(cell, "met2", min(ends) - 0.2, y - BUS / 2, max(ends) + 0.2, y + BUS / 2)


def rail(cell, shape, nets, net, y, sides):
    """Join a row's strips of a supply net with a met2 bus that lands on both sides of its ring."""
    bus(cell, shape, nets, net, y, sides)
    for x in sides:
        stack(cell, x, y, "met1", "met2")


def trunk(cell, x, taps, span=()):
    """Draw a met3 trunk on x through its taps (y, metal below), over at least span."""
    for y, metal in taps:
        stack(cell, x, y, metal, "met3")
    ys = [y for y, _ in taps] + list(span)
    box(cell, "met3", x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2)


def main(path):
    library = gdstk.Library("teak_ota")
    cell = library.new_cell("teak_ota")
    taps = {net: [] for net in TRUNKS}
    ports = {}

    # draw the rings; the n-well holds every PMOS
    print("teak_ota: p-tap ring round the NMOS, n-tap ring and n-well round the PMOS")
    (p_left, p_bottom, p_right, p_top), (n_left, n_bottom, n_right, n_top) = rings(cell, P_RING, N_RING, WELL)
    ports["vss"] = ("met1", p_left, (p_bottom + p_top) / 2)
    ports["vdd"] = ("met1", n_left, (n_bottom + n_top) / 2)

    # draw the tail row: vbn bar below, dummies tied above
    print("teak_ota: tail row")
    tail = finger_row(cell, -width(9, 2) / 2, TAIL_Y, 4.8, 2, 9, "n", bottom=range(1, 8), tied=(0, 8), tie_side="top")
    rail(cell, tail, TAIL_NETS, "vss", TAIL_Y + TAIL_BUSES["vss"], (p_left, p_right))
    y = TAIL_Y + TAIL_BUSES["tail"]
    bus(cell, tail, TAIL_NETS, "tail", y, (TRUNKS["tail"],))
    taps["tail"].append((y, "met2"))
    ports["vbn"] = ("met1", 0, tail.bar["bottom"][2])

    # draw the pair rows in common centroid
    print("teak_ota: pair rows, A B B A over B A A B")
    pair = []
    for y0, top, bottom, nets, dummies, buses in PAIR:
        shape = finger_row(cell, -width(6, 3) / 2, y0, 7, 3, 6, "n", top=top, bottom=bottom, tied=(0, 5), tie_side=dummies)
        pair.append(shape)
        for net, offset in buses.items():
            y = y0 + offset
            if net == "vss":
                rail(cell, shape, nets, net, y, (p_left, p_right))
            else:
                bus(cell, shape, nets, net, y, (TRUNKS[net],))
                taps[net].append((y, "met2"))
        taps["inp"].append((shape.bar["top"][2], "met1"))
        taps["inn"].append((shape.bar["bottom"][2], "met1"))
    box(cell, "lvtn", pair[1].left - 0.18, pair[1].bottom - 0.18, pair[0].right + 0.18, pair[0].top + 0.18)
    ports["inp"] = ("met1", -3.0, pair[0].bar["top"][2])
    ports["inn"] = ("met1", 3.0, pair[1].bar["bottom"][2])

    # draw the cascode islands: vbpc bar below, dummies tied above
    print("teak_ota: cascode islands")
    islands = []
    for left, drain, source in ((-CASCODE_GAP / 2 - width(18, 0.5), "nd", "s3"), (CASCODE_GAP / 2, "o1", "s4")):
        shape = finger_row(cell, left, CASCODE_Y, 14, 0.5, 18, "p", lvt=True, bottom=range(1, 17), tied=(0, 17), tie_side="top")
        islands.append(shape)
        for net, trunk_net in (("drain", drain), ("source", source)):
            y = CASCODE_Y + CASCODE_BUSES[net]
            bus(cell, shape, CASCODE_NETS, net, y, (TRUNKS[trunk_net],))
            taps[trunk_net].append((y, "met2"))
        rail(cell, shape, CASCODE_NETS, "vdd", CASCODE_Y + CASCODE_BUSES["vdd"], (n_left, n_right))

    # join the two vbpc bars
    left_bar, right_bar = islands[0].bar["bottom"], islands[1].bar["bottom"]
    box(cell, "met1", left_bar[1] - 0.1, left_bar[2] - 0.145, right_bar[0] + 0.1, left_bar[2] + 0.145)
    ports["vbpc"] = ("met1", 0, left_bar[2])

    # draw the mirror: nd bar below, dummies tied above
    print("teak_ota: mirror row")
    mirror = finger_row(cell, -width(10, 2) / 2, MIRROR_Y, 7, 2, 10, "p", lvt=True, bottom=range(1, 9), tied=(0, 9), tie_side="top")
    for net, offset in MIRROR_BUSES.items():
        y = MIRROR_Y + offset
        if net == "vdd":
            rail(cell, mirror, MIRROR_NETS, net, y, (n_left, n_right))
        else:
            bus(cell, mirror, MIRROR_NETS, net, y, (TRUNKS["s3"], TRUNKS["s4"]))
            taps[net].append((y, "met2"))
    taps["nd"].append((mirror.bar["bottom"][2], "met1"))
    box(cell, "lvtn", islands[0].left - 0.18, islands[0].bottom - 0.18, islands[1].right + 0.18, mirror.top + 0.18)

    # draw the trunks; o1's spans nd's, its mirror image, although only nd goes on to the mirror's gates
    print("teak_ota: trunks")
    span = [y for net in ("o1", "nd") for y, _ in taps[net]]
    for net, x in TRUNKS.items():
        trunk(cell, x, taps[net], span if net in ("o1", "nd") else ())
    ports["o1"] = ("met2", TRUNKS["o1"], taps["o1"][0][0])
    for net in ("s3", "s4"):
        ports[net] = ("met3", TRUNKS[net], taps[net][0][0])

    # label the ports in the schematic's order
    for net in PORTS:
        label(cell, ports[net][0], net, *ports[net][1:])

    # write the library
    write(library, cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/teak_ota.gds")
