import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("normalizer")

LAYERS = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0)}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
METALS = ["m1", "m2", "m3"]
PITCH = 1.38  # finger pitch of the kit's MOS at l = 1 um


def rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(metal, text, x, y):
    top.shapes(layout.layer(*LABELS[metal])).insert(pya.DText(text, x, y))


def device(kind, x, y, **params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via(x, y, lower="m1", upper="m2"):
    metals = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in metals:
        rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for cut in range(METALS.index(lower), METALS.index(upper)):
        rect(f"via{cut + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_tab(x, edge, side):
    """Poly tab with two contacts at a gate's end; side is +1 up, -1 down."""
    rect("poly", x - 0.5, edge, x + 0.5, edge + side * 0.65)
    for dx in (-0.25, 0.09):
        rect("cont", x + dx, edge + side * 0.37, x + dx + 0.16, edge + side * 0.53)


def bus(x1, x2, edge, side):
    rect("m1", x1, edge + side * 0.3, x2, edge + side * 0.6)


def column(x, y1, y2):
    rect("m1", x - 0.08, y1, x + 0.08, y2)


def paired_row(x, y, width, order, gates, drains, source):
    """PMOS finger pairs around their drains in one diffusion, with a dummy finger at each end.

    gates maps each device of order to the side of its gate bus, drains to the rail y of its drain
    (None for a diode, whose drains join its gate bus). Every source column and both dummies meet
    the rail at y source.
    """
    pairs = len(order)

    def finger(index):
        return x + 0.84 + PITCH * index

    def contact(index):
        return x + 0.15 + PITCH * index

    device("pmos", x - PITCH, y, w=f"{width}u", l="1u", ng="1")
    device("pmos", x + 2 * PITCH * pairs, y, w=f"{width}u", l="1u", ng="1")
    for index in range(pairs):
        device("pmos", x + 2 * PITCH * index, y, w=f"{2 * width}u", l="1u", ng="2")

    # gates
    for name, side in gates.items():
        fingers = [2 * index + half for index, each in enumerate(order) if each == name for half in (0, 1)]
        edge = y + width if side > 0 else y
        for index in fingers:
            gate_tab(finger(index), edge, side)
        bus(finger(fingers[0]) - 0.32, finger(fingers[-1]) + 0.32, edge, side)

    # dummies, shorted to the sources
    for index, outer, side in ((-1, -1, 1), (2 * pairs, 2 * pairs + 1, -1)):
        gate_tab(finger(index), y + width, 1)
        column(contact(outer), y, y + width + 0.6)
        bus(contact(outer) - side * 0.08, finger(index) + side * 0.32, y + width, 1)
        via(contact(outer), source)

    # sources and drains
    for index in range(0, 2 * pairs + 1, 2):
        via(contact(index), source)
    for index, name in enumerate(order):
        drain = contact(2 * index + 1)
        if drains[name] is not None:
            via(drain, drains[name])
        elif gates[name] > 0:
            column(drain, y + width, y + width + 0.6)
        else:
            column(drain, y - 0.6, y)
    return contact(-1), contact(2 * pairs + 1)


def tap_ring(kind, x1, y1, x2, y2):
    """Tap strips around x1..x2, y1..y2 (outer edges of Activ), joined by Metal1 at the corners.

    The strips keep 0.4 um apart, so that their contact arrays never overlap while their pSD or
    nBuLay shapes still merge.
    """
    side, end, gap = 1.0, 0.78, 0.4
    for x in (x1, x2 - side):
        device(kind, x, y1, w=f"{side}u", l=f"{y2 - y1:.2f}u")
    for y in (y1, y2 - end):
        device(kind, x1 + side + gap, y, w=f"{x2 - x1 - 2 * (side + gap):.2f}u", l=f"{end}u")
        rect("m1", x1 + side - 0.3, y + 0.14, x1 + side + gap + 0.3, y + 0.64)
        rect("m1", x2 - side - gap - 0.3, y + 0.14, x2 - side + 0.3, y + 0.64)


# OUTPUT PAIR Q3/Q4, WELL AT THE TAIL
# Q3 (A) and Q4 (B) interleave by finger pairs, and the lower row is the upper one's complement,
# so both devices share one centroid in x and in y. Both rows put their Q4 gates on one middle bus.
FINGER = 11.25
UPPER = FINGER + 1.25
ROWS = [(0, "BAAB" * 4, {"A": -1, "B": 1}, {"tail": 1.55, "isum": 5.6, "nm4": 9.7}),
        (UPPER, "ABBA" * 4, {"A": 1, "B": -1}, {"tail": UPPER + 9.7, "isum": UPPER + 5.6, "nm4": UPPER + 1.55})]
for y, order, gates, rails in ROWS:
    first, last = paired_row(0, y, FINGER, order, gates, {"A": rails["isum"], "B": rails["nm4"]}, rails["tail"])
    rect("m2", -2.6, rails["tail"] - 0.15, 47.1, rails["tail"] + 0.15)
    for net in ("isum", "nm4"):
        rect("m2", first + 1.2, rails[net] - 0.15, last - 1.2, rails[net] + 0.15)
label("m2", "isum", first + 1.4, ROWS[0][3]["isum"])

# middle bus, Q4 gates of both rows
rect("m1", 3.28, FINGER + 0.3, 41.18, UPPER - 0.3)

# well tied to the tail
rect("nwell", -3.4, -2.2, 47.9, UPPER + FINGER + 2.2)
tap_ring("ntap1", -2.94, -1.78, 47.4, UPPER + FINGER + 1.78)
for tap in (-2.94, 46.4):
    for y, order, gates, rails in ROWS:
        via(tap + 0.5, rails["tail"])

# Q3 gates: top bus to bottom bus
I1_LINK = 8.0
I1_TOP = UPPER + FINGER + 0.45
via(I1_LINK, I1_TOP, "m1", "m3")
rect("m3", I1_LINK - 0.15, I1_TOP, I1_LINK + 0.15, -0.45)
via(I1_LINK, -0.45, "m1", "m3")

# INPUT DIODES Q1/Q2 AND TAIL Q5, WELL AT VDD
# Q1 (A) and Q2 (B) in finger pairs ABBA
ROW = 29.0
VDD = ROW + 0.5
DIODES_X = 12.0
TAIL_X = DIODES_X + 14.5
paired_row(DIODES_X, ROW, 1, "ABBA", {"A": -1, "B": 1}, {"A": None, "B": None}, VDD)
device("pmos", TAIL_X, ROW, w="1u", l="10u", ng="1")
via(TAIL_X + 0.15, VDD)
gate_tab(TAIL_X + 5.34, ROW + 1, 1)
bus(TAIL_X + 4.7, TAIL_X + 6.0, ROW + 1, 1)
label("m1", "vbp", TAIL_X + 5.34, ROW + 1.45)
rect("nwell", DIODES_X - 3.5, ROW - 1.0, TAIL_X + 13.0, ROW + 2.0)
for tap in (DIODES_X - 2.94, TAIL_X + 11.3):
    device("ntap1", tap, ROW, w="1u", l="1u")
    via(tap + 0.5, VDD)
rect("m2", DIODES_X - 2.6, VDD - 0.15, TAIL_X + 11.9, VDD + 0.15)
label("m2", "vdd", DIODES_X - 2.44, VDD)

# tail down to the output pair's sources
TAIL_LINK = TAIL_X + 10.53
column(TAIL_LINK, ROW - 1.0, ROW + 1)
via(TAIL_LINK, ROW - 0.8, "m1", "m3")
rect("m3", TAIL_LINK - 0.15, ROW - 0.8, TAIL_LINK + 0.15, ROWS[0][3]["tail"])
for y, order, gates, rails in ROWS:
    via(TAIL_LINK, rails["tail"], "m2", "m3")

# input nodes down to the output pair's gate buses
I1_X, I2_X = DIODES_X + 5.67, DIODES_X + 4.3
via(I1_X, ROW - 0.45)
rect("m2", I1_X - 0.15, ROW - 0.45, I1_X + 0.15, I1_TOP)
via(I1_X, I1_TOP)
label("m1", "i1", I1_X, ROW - 0.45)
via(I2_X, ROW + 1.45, "m1", "m3")
rect("m3", I2_X - 0.15, ROW + 1.45, I2_X + 0.15, FINGER + 0.625)
via(I2_X, FINGER + 0.625, "m1", "m3")
label("m1", "i2", I2_X, ROW + 1.45)

# OUTPUT MIRROR, TWO STACKS INTERLEAVED
# rows from the top: dummy, 4A 3A 3B 4B 4C 3C 3D 4D, dummy; nets of the left and right columns
MIRROR_X = 24.0
STACKS = [("nm4", "nm4a"), ("isum", "nm3a"), ("nm3b", "nm3a"), ("nm4b", "nm4a"),
          ("nm4b", "nm4c"), ("nm3b", "nm3c"), ("vss", "nm3c"), ("vss", "nm4c")]
LEFT, RIGHT = MIRROR_X + 0.15, MIRROR_X + 10.53


def mirror_row(row):
    return -6.0 - 2.0 * row


for row in range(10):
    device("nmos", MIRROR_X, mirror_row(row), w="1u", l="10u", ng="1")

# one poly slab for the eight gates
rect("poly", MIRROR_X + 0.34, mirror_row(8) - 0.18, MIRROR_X + 10.34, mirror_row(1) + 1.18)

# internal stack nodes: neighbours by Metal1, others by a Metal2 track beside the column
for x, track in ((LEFT, LEFT - 1.2), (RIGHT, RIGHT + 1.2)):
    side = 0 if x == LEFT else 1
    nets = [pair[side] for pair in STACKS]
    for net in set(nets) - {"isum", "nm4", "vss"}:
        upper, lower = [index + 1 for index, each in enumerate(nets) if each == net]
        if lower == upper + 1:
            column(x, mirror_row(lower), mirror_row(upper) + 1)
            continue
        for row in (upper, lower):
            rect("m1", x, mirror_row(row) + 0.35, track, mirror_row(row) + 0.65)
            via(track, mirror_row(row) + 0.5)
        rect("m2", track - 0.15, mirror_row(lower) + 0.5, track + 0.15, mirror_row(upper) + 0.5)

# nm4: drain of 4A and the common gate
GATE_Y = mirror_row(1) - 0.5
column(LEFT, GATE_Y - 0.15, mirror_row(1))
rect("m1", LEFT - 0.08, GATE_Y - 0.15, MIRROR_X + 6.2, GATE_Y + 0.15)
rect("cont", MIRROR_X + 4.92, GATE_Y - 0.08, MIRROR_X + 5.08, GATE_Y + 0.08)
via(MIRROR_X + 6.0, GATE_Y, "m1", "m3")
rect("m3", MIRROR_X + 5.85, GATE_Y, MIRROR_X + 6.15, ROWS[1][3]["nm4"])
for y, order, gates, rails in ROWS:
    via(MIRROR_X + 6.0, rails["nm4"], "m2", "m3")

# isum: drain of 3A
ISUM_X = LEFT - 2.4
rect("m1", ISUM_X, mirror_row(2) + 0.35, LEFT + 0.08, mirror_row(2) + 0.65)
via(ISUM_X, mirror_row(2) + 0.5, "m1", "m3")
rect("m3", ISUM_X - 0.15, mirror_row(2) + 0.5, ISUM_X + 0.15, ROWS[1][3]["isum"])
for y, order, gates, rails in ROWS:
    via(ISUM_X, rails["isum"], "m2", "m3")

# vss: substrate ring, dummies, sources of 4D and 3D
RING_LEFT, RING_RIGHT = MIRROR_X - 4.6, MIRROR_X + 13.0
RING_TOP, RING_BOTTOM = mirror_row(0) + 2.0, mirror_row(9) - 1.78
tap_ring("ptap1", RING_LEFT, RING_BOTTOM, RING_RIGHT + 1.0, RING_TOP + 0.78)
gate_tab(MIRROR_X + 5.34, mirror_row(0) + 1, 1)
gate_tab(MIRROR_X + 5.34, mirror_row(9), -1)
rect("m1", RING_LEFT + 0.08, mirror_row(0), RING_RIGHT + 0.92, RING_TOP + 0.7)
rect("m1", RING_LEFT + 0.08, mirror_row(9) + 1, RING_RIGHT + 0.92, RING_BOTTOM + 0.08)
column(LEFT, mirror_row(8), mirror_row(7) + 1)
rect("m1", RING_LEFT + 0.08, mirror_row(7) + 0.35, LEFT, mirror_row(7) + 0.65)
label("m1", "vss", RING_LEFT + 0.5, RING_TOP + 0.4)

# BIAS PORTS THAT THE NORMALIZER DOES NOT USE
for index, name in enumerate(("vbpc", "vbn")):
    x = TAIL_X + 13.6 + 0.8 * index
    rect("m2", x - 0.2, ROW - 0.2, x + 0.2, ROW + 0.2)
    label("m2", name, x, ROW)

layout.write(output)
