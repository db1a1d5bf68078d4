import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# every stripe of source, drain or tap sits on one 0.86 um grid
PITCH = 0.86
CELLS = 14
SPAN = 8 * CELLS + 4
SLOTS = 2 * CELLS
FINGERS = 2 * SLOTS + 4

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
implants = {name: db.Region() for name in ("nwell", "nsdm", "psdm", "npc", "lvtn")}


def grid(g):
    return round(g * PITCH, 3)


def box(layer, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    if layer in implants:
        implants[layer].insert(shape.to_itype(layout.dbu))
    else:
        top.shapes(index[layer]).insert(shape)


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))


# contacts and vias

def cuts(layer, x, y1, y2, size, space):
    count = max(1, int((y2 - y1 - size) / (size + space)) + 1)
    start = (y1 + y2) / 2 - (count * size + (count - 1) * space) / 2
    for k in range(count):
        y = start + k * (size + space)
        box(layer, x - size / 2, y, x + size / 2, y + size)


def mcon(x, y):
    square("mcon", x, y, 0.085)
    box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    square("met1", x, y, 0.15)


def via1(x, y):
    square("via1", x, y, 0.075)
    square("met1", x, y, 0.16)
    square("met2", x, y, 0.16)


def via2(x, y):
    square("via2", x, y, 0.1)
    square("met2", x, y, 0.19)
    square("met3", x, y, 0.2)


def poly_contact(x, y):
    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    square("licon", x, y, 0.085)
    box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    square("npc", x, y, 0.2)


def stack(x, y, upto):
    mcon(x, y)
    via1(x, y)
    if upto == "met3":
        via2(x, y)


def hwire(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


# devices

def mos(first, count, y, width, length, kind="n", lvt=False, poly_below=0.13, poly_above=0.13):
    # gates on the half grid, source and drain stripes on the whole grid
    x1, x2 = grid(first) - 0.18, grid(first + count) + 0.18
    box("diff", x1, y, x2, y + width)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.13, y - 0.13, x2 + 0.13, y + width + 0.13)
    if kind == "p":
        box("nwell", x1 - 0.2, y - 0.2, x2 + 0.2, y + width + 0.2)
    if lvt:
        box("lvtn", x1 - 0.2, y - 0.2, x2 + 0.2, y + width + 0.2)
    for k in range(count):
        x = grid(first + k + 0.5)
        box("poly", x - length / 2, y - poly_below, x + length / 2, y + width + poly_above)
    for k in range(count + 1):
        x = grid(first + k)
        cuts("licon", x, y + 0.06, y + width - 0.06, 0.17, 0.17)
        box("li", x - 0.085, y + 0.02, x + 0.085, y + width - 0.02)


def tap_row(x1, x2, y, kind="p", metal=True, height=0.5):
    box("tap", x1, y, x2, y + height)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.13, y - 0.13, x2 + 0.13, y + height + 0.13)
    if kind == "n":
        box("nwell", x1 - 0.2, y - 0.2, x2 + 0.2, y + height + 0.2)
    box("li", x1 + 0.03, y + 0.08, x2 - 0.03, y + height - 0.08)
    count = int((x2 - x1 - 0.3) / 0.34)
    for k in range(count):
        square("licon", x1 + 0.25 + k * 0.34, y + height / 2, 0.085)
    if metal:
        hwire("met1", x1, x2, y + height / 2, 0.5)
        for k in range(int((x2 - x1 - 0.3) / 0.36)):
            square("mcon", x1 + 0.25 + k * 0.36, y + height / 2, 0.085)


def tap_column(x, y1, y2):
    box("tap", x - 0.25, y1, x + 0.25, y2)
    box("psdm", x - 0.38, y1 - 0.13, x + 0.38, y2 + 0.13)
    box("li", x - 0.085, y1 - 0.1, x + 0.085, y2 + 0.1)
    cuts("licon", x, y1 + 0.1, y2 - 0.1, 0.17, 0.17)
    cuts("mcon", x, y1 + 0.1, y2 - 0.1, 0.17, 0.19)
    vwire("met1", x, y1, y2, 0.3)


def column(c):
    return 2 + 8 * c


def rail(c):
    return "I" if c % 2 == 0 else "Q"


def bit(c):
    return f"T{rail(c)}{c // 2}"


# drivers: nwell with PMOS at the bottom, NMOS above, VSS tap on top
Y_NTAP = 0.3
Y_PTOP = 5.0
Y_NBOT = Y_PTOP + 4.1
LEVEL = {name: Y_NBOT - 0.55 - 0.6 * k for k, name in enumerate("EABCDF")}
Y_PTAP1 = Y_NBOT + 0.84 + 0.55
X_LEFT, X_RIGHT = -3.0, SPAN * PITCH + 3.0

tap_row(X_LEFT, X_RIGHT, Y_NTAP, kind="n")
box("nwell", X_LEFT - 0.2, Y_NTAP - 0.2, X_RIGHT + 0.2, Y_PTOP + 1.2)
tap_row(X_LEFT, X_RIGHT, Y_PTAP1, kind="p")
label("met1", "VDD", X_LEFT + 0.5, Y_NTAP + 0.25)
label("met1", "VSS", X_LEFT + 0.5, Y_PTAP1 + 0.25)

for c in range(CELLS):
    g = column(c)

    # chain 1: TG, input inverter, DR inverter; chain 2: the two final inverters
    mos(g, 3, Y_PTOP - 0.84, 0.84, 0.25, kind="p", poly_above=0.0)
    mos(g + 5, 2, Y_PTOP - 3.0, 3.0, 0.25, kind="p", poly_above=0.0)
    mos(g, 3, Y_NBOT, 0.42, 0.15, poly_below=0.0)
    mos(g + 5, 2, Y_NBOT, 0.84, 0.15, poly_below=0.0)

    # shared inverter gates across the gap (L 0.25 over the PMOS, 0.15 over the NMOS)
    for k, level in ((1.5, "B"), (2.5, "A"), (5.5, "C"), (6.5, "D")):
        x = grid(g + k)
        box("poly", x - 0.125, Y_PTOP - 0.1, x + 0.125, LEVEL[level])
        box("poly", x - 0.075, LEVEL[level], x + 0.075, Y_NBOT + 0.1)
        poly_contact(x, LEVEL[level])

    # transmission gate: NMOS gate to VDD, PMOS gate to VSS, crossing on met1
    x = grid(g + 0.5)
    box("poly", x - 0.075, LEVEL["E"], x + 0.075, Y_NBOT + 0.1)
    box("poly", grid(g - 0.5) - 0.075, LEVEL["E"] - 0.075, x + 0.075, LEVEL["E"] + 0.075)
    poly_contact(grid(g - 0.5), LEVEL["E"])
    mcon(grid(g - 0.5), LEVEL["E"])
    vwire("met1", grid(g - 0.5), Y_NTAP + 0.25, LEVEL["E"], 0.2)
    box("poly", x - 0.125, Y_PTOP - 0.1, x + 0.125, LEVEL["F"])
    poly_contact(x, LEVEL["F"])
    mcon(x, LEVEL["F"])
    vwire("met1", x, LEVEL["F"], Y_PTAP1 + 0.25, 0.2)

    # stripes across the gap: DT, DN, DR, SL, SR; supplies to their taps
    for k in (0, 1, 3, 5, 7):
        vwire("li", grid(g + k), Y_PTOP - 0.3, Y_NBOT + 0.3, 0.17)
    for k in (2, 6):
        vwire("li", grid(g + k), Y_NBOT + 0.1, Y_PTAP1 + 0.25, 0.17)
        vwire("li", grid(g + k), Y_NTAP + 0.25, Y_PTOP - 0.5, 0.17)

    # DN to the DR inverter gate
    hwire("li", grid(g + 1) - 0.085, grid(g + 2.5), LEVEL["A"], 0.17)
    # DT to the SL inverter, DR to the SR inverter
    for start, end, level in ((0, 5.5, "C"), (3, 6.5, "D")):
        mcon(grid(g + start), LEVEL[level])
        via1(grid(g + start), LEVEL[level])
        mcon(grid(g + end), LEVEL[level])
        via1(grid(g + end), LEVEL[level])
        hwire("met2", grid(g + start), grid(g + end), LEVEL[level], 0.32)

    # data input from the bottom edge on met3
    stack(grid(g + 1.5), LEVEL["B"], "met3")
    vwire("met3", grid(g + 1.5), 0.0, LEVEL["B"], 0.3)
    label("met3", bit(c), grid(g + 1.5), 0.2)

    # outputs up on met3
    for k in (5, 7):
        stack(grid(g + k), Y_NBOT + 0.42, "met3")

# current sources: one row of W=10 fingers, centred under the columns, both
# halves of every cell mirrored about the centre
ROW_FIRST = (SPAN - FINGERS) // 2
ROW_LAST = ROW_FIRST + FINGERS
SOURCE_W = 10.0
Y_COMB1 = Y_PTAP1 + 0.95
Y_NBIAS = Y_PTAP1 + 2.0
Y_SOURCE = Y_NBIAS + 0.6
Y_COMB2 = Y_SOURCE + SOURCE_W + 1.0
Y_PTAP2 = Y_SOURCE + SOURCE_W + 1.5


def slot_owner(s):
    c = s // 2
    return c if s % 2 == 0 else CELLS - 1 - c


# dummy poly over field above and below the row, tied to VSS at its ends, so the
# outer gates see the same poly neighbours as the inner ones without adding a device
for bar, y1, y2, tap in ((Y_COMB1, Y_COMB1, Y_NBIAS - 0.4, Y_PTAP1 + 0.25),
                         (Y_COMB2, Y_SOURCE + SOURCE_W + 0.34, Y_COMB2, Y_PTAP2 + 0.25)):
    box("poly", grid(ROW_FIRST - 0.5) - 0.135, bar - 0.165, grid(ROW_LAST + 0.5) + 0.135, bar + 0.165)
    for g in range(ROW_FIRST, ROW_LAST):
        box("poly", grid(g + 0.5) - 0.25, y1, grid(g + 0.5) + 0.25, y2)
    for g in (ROW_FIRST - 0.5, ROW_LAST + 0.5):
        poly_contact(grid(g), bar)
        vwire("li", grid(g), min(tap, bar), max(tap, bar), 0.17)

# the row itself, with two end dummies a side (every terminal on VSS) so the outer
# sources see the same diffusion and gates as the inner ones
mos(ROW_FIRST, FINGERS, Y_SOURCE, SOURCE_W, 0.5, poly_below=0.13)
for g in range(ROW_FIRST + 2, ROW_LAST - 2):
    x = grid(g + 0.5)
    box("poly", x - 0.25, Y_NBIAS, x + 0.25, Y_SOURCE)
    poly_contact(x, Y_NBIAS)
    mcon(x, Y_NBIAS)
    via1(x, Y_NBIAS)
hwire("met2", grid(ROW_FIRST - 2) - 0.2, grid(ROW_LAST + 2) + 0.2, Y_NBIAS, 0.32)
# end dummy gates down to the lower stripes
for g in (ROW_FIRST + 0.5, ROW_FIRST + 1.5, ROW_LAST - 1.5, ROW_LAST - 0.5):
    box("poly", grid(g) - 0.25, Y_COMB1, grid(g) + 0.25, Y_SOURCE)

# source and drain stripes: VSS down to the tap, S up to the channel
for g in range(ROW_FIRST, ROW_LAST + 1):
    x = grid(g)
    if (g - ROW_FIRST) % 2 == 0 or g < ROW_FIRST + 2 or g > ROW_LAST - 2:
        cuts("mcon", x, Y_SOURCE + 0.1, Y_SOURCE + SOURCE_W - 0.1, 0.17, 0.19)
        vwire("met1", x, Y_PTAP1 + 0.05, Y_SOURCE + SOURCE_W, 0.23)
        vwire("li", x, Y_PTAP1 + 0.25, Y_SOURCE + 0.5, 0.17)

# channel: one met2 track a cell for its node S
Y_TRACK0 = Y_PTAP2 + 1.2
TRACK = 0.6
reach = {c: [grid(column(c) + 4), grid(column(c) + 6)] for c in range(CELLS)}
for s in range(SLOTS):
    c = slot_owner(s)
    y = Y_TRACK0 + TRACK * c
    x = grid(ROW_FIRST + 3 + 2 * s)
    reach[c].append(x)
    cuts("mcon", x, Y_SOURCE + 0.1, Y_SOURCE + SOURCE_W - 0.1, 0.17, 0.19)
    vwire("met1", x, Y_SOURCE, y + 0.16, 0.23)
    via1(x, y)
for c, xs in reach.items():
    hwire("met2", min(xs) - 0.16, max(xs) + 0.16, Y_TRACK0 + TRACK * c, 0.32)
tap_row(X_LEFT, X_RIGHT, Y_PTAP2, metal=False)

# bias bus, then the cascodes with their gate straps
Y_BUS_NBIAS = Y_TRACK0 + TRACK * CELLS + 0.4
Y_BUS_NCAS = Y_BUS_NBIAS + 0.8
BUS = {"NBIAS": Y_BUS_NBIAS, "NCAS": Y_BUS_NCAS}
Y_CASCODE = Y_BUS_NCAS + 0.75
for name, y in BUS.items():
    hwire("met2", X_LEFT, X_RIGHT, y, 0.4)
    label("met2", name, X_LEFT + 0.4, y)

for c in range(CELLS):
    g = column(c)
    mos(g + 4, 2, Y_CASCODE, 10.0, 0.15, poly_below=0.4)
    box("poly", grid(g + 4.5) - 0.075, Y_CASCODE - 0.6, grid(g + 5.5) + 0.075, Y_CASCODE - 0.27)
    poly_contact(grid(g + 5), Y_CASCODE - 0.435)
    mcon(grid(g + 5), Y_CASCODE - 0.435)
    strap = BUS["NCAS"]
    vwire("met1", grid(g + 5), strap, Y_CASCODE - 0.435, 0.3)
    via1(grid(g + 5), strap)
    for k in (4, 6):
        x = grid(g + k)
        y = Y_TRACK0 + TRACK * c
        cuts("mcon", x, Y_CASCODE + 0.1, Y_CASCODE + 9.9, 0.17, 0.19)
        vwire("met1", x, y - 0.16, Y_CASCODE + 10.0, 0.23)
        via1(x, y)

# NBIAS from the bus down to the source gates at both ends, clear of the SL and SR lines
for x in (grid(ROW_FIRST - 2), grid(ROW_LAST + 2)):
    via2(x, Y_NBIAS)
    via2(x, Y_BUS_NBIAS)
    vwire("met3", x, Y_NBIAS, Y_BUS_NBIAS, 0.4)

# steering pairs on the cascode drains
Y_XBAR = Y_CASCODE + 10.0 + 0.6
Y_STEER = Y_XBAR + 1.3
for c in range(CELLS):
    g = column(c)
    x = grid(g + 5)
    cuts("mcon", x, Y_CASCODE + 0.1, Y_CASCODE + 9.9, 0.17, 0.19)
    vwire("met1", x, Y_CASCODE, Y_XBAR + 0.16, 0.23)
    via1(x, Y_XBAR)
    hwire("met2", grid(g + 4) - 0.16, grid(g + 8) + 0.16, Y_XBAR, 0.32)

    mos(g + 4, 4, Y_STEER, 8.0, 0.15, lvt=True, poly_below=0.45)
    for k in (4, 6, 8):
        x = grid(g + k)
        cuts("mcon", x, Y_STEER + 0.1, Y_STEER + 7.9, 0.17, 0.19)
        vwire("met1", x, Y_XBAR - 0.16, Y_STEER + 8.0, 0.23)
        via1(x, Y_XBAR)
    for k in (5, 7):
        x = grid(g + k)
        box("poly", grid(g + k - 0.5) - 0.075, Y_STEER - 0.65, grid(g + k + 0.5) + 0.075, Y_STEER - 0.32)
        poly_contact(x, Y_STEER - 0.485)
        stack(x, Y_STEER - 0.485, "met3")
        vwire("met3", x, Y_NBOT + 0.42, Y_STEER - 0.485, 0.3)

# substrate ties between the columns, and down both sides
Y_RAILS = Y_STEER + 8.0 + 0.8
for c in range(CELLS):
    x = grid(column(c) + 2)
    tap_column(x, Y_CASCODE - 0.3, Y_STEER + 8.0)
    vwire("met1", x, Y_PTAP2 + 0.1, Y_CASCODE, 0.3)
    mcon(x, Y_PTAP2 + 0.25)

# tail rails: TLI TRI TLQ TRQ
RAILS = {name: Y_RAILS + 0.7 * k for k, name in enumerate(("TLI", "TRI", "TLQ", "TRQ"))}
for name, y in RAILS.items():
    hwire("met2", grid(column(0) + 5) - 0.2, grid(column(CELLS - 1) + 7) + 0.2, y, 0.4)
for c in range(CELLS):
    g = column(c)
    for k, side in ((5, "TL"), (7, "TR")):
        x = grid(g + k)
        y = RAILS[side + rail(c)]
        cuts("mcon", x, Y_STEER + 0.1, Y_STEER + 7.9, 0.17, 0.19)
        vwire("met1", x, Y_STEER, y + 0.16, 0.23)
        via1(x, y)

# quads: gates P N P N N P N P (common centroid); OUTP and OUTN each on two inner stripes
Y_GUARD = RAILS["TRQ"] + 1.2
Y_QUAD = Y_GUARD + 2.0
STRIPES = ("TL", "OUTP", "TR", "OUTN", "TL", "OUTN", "TR", "OUTP", "TL")
GATES = "PNPNNPNP"
LINES = {"TR": Y_QUAD + 2.0, "OUTN": Y_QUAD + 5.5, "OUTP": Y_QUAD + 6.5, "TL": Y_QUAD + 10.0}
Y_LO_LOW, Y_LO_HIGH = Y_QUAD + 12.0 + 1.2, Y_QUAD + 12.0 + 2.4
centre = grid(SPAN / 2)
quad_first = {"I": SPAN // 2 - 12, "Q": SPAN // 2 + 4}
for name, first in quad_first.items():
    mos(first, 8, Y_QUAD, 12.0, 0.15, lvt=True, poly_above=0.5)
    for k, net in enumerate(STRIPES):
        x = grid(first + k)
        cuts("mcon", x, Y_QUAD + 0.1, Y_QUAD + 11.9, 0.17, 0.19)
        vwire("met1", x, Y_QUAD, Y_QUAD + 12.0, 0.23)
        via1(x, LINES[net])
    for net in ("TL", "TR"):
        hwire("met2", grid(first) - 0.16, grid(first + 8) + 0.16, LINES[net], 0.32)

    # LO lines twisted at the quad centre so that both see two near and two far gates
    inner = "P" if name == "I" else "N"
    for k, gate in enumerate(GATES):
        x = grid(first + k + 0.5)
        near = (k < 4) == (gate == inner)
        y = Y_LO_LOW if near else Y_LO_HIGH
        box("poly", x - 0.075, Y_QUAD + 12.0, x + 0.075, Y_QUAD + 12.6)
        poly_contact(x, Y_QUAD + 12.5)
        mcon(x, Y_QUAD + 12.5)
        vwire("met1", x, Y_QUAD + 12.5, y, 0.3)
        via1(x, y)

# shared outputs across both quads
for net in ("OUTP", "OUTN"):
    hwire("met2", grid(quad_first["I"]) - 0.16, grid(quad_first["Q"] + 8) + 0.16, LINES[net], 0.32)

# tail rails up to the quads on met3
for name, first in quad_first.items():
    for net, k in (("TL", 0), ("TR", 2)) if name == "I" else (("TL", 8), ("TR", 6)):
        x = grid(first + k) + (0.43 if name == "I" else -0.43)
        via2(x, LINES[net])
        via2(x, RAILS[net + name])
        vwire("met3", x, RAILS[net + name], LINES[net], 0.4)

Y_TOP = Y_LO_HIGH + 3.0
for net, dx in (("OUTP", -0.9), ("OUTN", 0.9)):
    x = centre + dx
    via2(x, LINES[net])
    vwire("met3", x, LINES[net], Y_TOP, 0.4)
    label("met3", net, x, Y_TOP - 0.3)

# LO lines from the sides, each rail's pair swapping tracks over its quad centre
for name, first in quad_first.items():
    left = name == "I"
    edge = X_LEFT if left else X_RIGHT
    middle = grid(first + 4)
    far_end = grid(first + 8) + 0.3 if left else grid(first) - 0.3
    sign = 1 if left else -1
    low_net, high_net = (f"LO{name}_P", f"LO{name}_N")
    # low at the edge, high past the twist
    hwire("met2", edge, middle - sign * 0.6, Y_LO_LOW, 0.32)
    via2(middle - sign * 0.6, Y_LO_LOW)
    vwire("met3", middle - sign * 0.6, Y_LO_LOW - 0.2, Y_LO_HIGH + 0.2, 0.4)
    hwire("met3", middle - sign * 0.8, middle + sign * 0.8, Y_LO_HIGH, 0.4)
    via2(middle + sign * 0.6, Y_LO_HIGH)
    hwire("met2", middle + sign * 0.6, far_end, Y_LO_HIGH, 0.32)
    # high at the edge, low past the twist
    hwire("met2", edge, middle, Y_LO_HIGH, 0.32)
    vwire("met2", middle, Y_LO_LOW, Y_LO_HIGH, 0.32)
    hwire("met2", middle, far_end, Y_LO_LOW, 0.32)
    label("met2", low_net, edge + sign * 0.4, Y_LO_LOW)
    label("met2", high_net, edge + sign * 0.4, Y_LO_HIGH)

# guard ring round the quads, tied down both sides to the bottom tap
ring_x1, ring_x2 = grid(quad_first["I"]) - 2.0, grid(quad_first["Q"] + 8) + 2.0
ring_y1, ring_y2 = Y_GUARD, Y_LO_HIGH + 0.9
for y in (ring_y1, ring_y2):
    tap_row(ring_x1 - 0.25, ring_x2 + 0.25, y - 0.25, metal=True)
for x in (ring_x1, ring_x2):
    tap_column(x, ring_y1 + 0.25, ring_y2 - 0.25)
for x in (X_LEFT + 0.4, X_RIGHT - 0.4):
    tap_column(x, Y_PTAP1 + 0.5, Y_PTAP2)
    tap_column(x, Y_PTAP2 + 0.5, ring_y1)
hwire("met1", X_LEFT + 0.25, ring_x1, ring_y1, 0.5)
hwire("met1", ring_x2, X_RIGHT - 0.25, ring_y1, 0.5)
for x in (X_LEFT + 0.4, X_RIGHT - 0.4):
    mcon(x, Y_PTAP2 + 0.25)
    vwire("met1", x, Y_PTAP1 + 0.25, ring_y1, 0.3)

# wells and implants, merged so that no gap under the minimum remains
for name, region in implants.items():
    region.merge()
    close = region.sized(200).merged().sized(-200)
    top.shapes(index[name]).insert(close)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
