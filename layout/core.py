import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# every stripe of source, drain or tap sits on one 0.86 um grid
PITCH = 0.86
CELLS = 14
SPAN = 8 * CELLS + 4
SLOTS = 2 * CELLS
DUMMIES = 3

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


# via arrays for the DC paths, each cut enclosed by 0.09 um on both metals
VIAS = {"via1": ("met1", "met2", 0.15, 0.17), "via2": ("met2", "met3", 0.2, 0.2),
        "via3": ("met3", "met4", 0.2, 0.2)}


def via_array(layer, x, y, nx, ny):
    lower, upper, size, space = VIAS[layer]
    pitch = size + space
    width, height = nx * pitch - space, ny * pitch - space
    for i in range(nx):
        for j in range(ny):
            cx = x - width / 2 + size / 2 + i * pitch
            cy = y - height / 2 + size / 2 + j * pitch
            square(layer, cx, cy, size / 2)
    for metal in (lower, upper):
        box(metal, x - width / 2 - 0.09, y - height / 2 - 0.09, x + width / 2 + 0.09, y + height / 2 + 0.09)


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

# VSS bus of the sources below the row, apart from the drivers' tap rail. Each
# reaches the met4 pin through its own via stacks in the gaps between the
# columns' met3 risers, so the drivers' switching current never flows in the bus.
Y_BUS1 = Y_PTAP1 + 1.1
BUS_H = 4.5
Y_BUS2 = Y_BUS1 + BUS_H
GAPS = [grid(12 + 8 * c) for c in range(CELLS - 1)]
BUS_X1, BUS_X2 = X_LEFT + 1.0, X_RIGHT - 1.0
hwire("met2", BUS_X1, BUS_X2, Y_BUS1 + BUS_H / 2, BUS_H)

# the trim codes rise from the bottom edge on met3 at even grid positions
# either side of the centre, clear of the columns' met3 lines
CENTRE = grid(SPAN / 2)
U_DROPS = [grid(2 * k) for k in range(2, 8)]
CODE_X = [CENTRE + side * u for side in (-1, 1) for u in U_DROPS]


def on_code(x):
    return any(abs(x - code) < 0.1 for code in CODE_X)


# a gap that a code passes through keeps its stack, one column of cuts wide
# and a grid to the left
STACKS = [(x - PITCH, 1) if on_code(x) else (x, 2) for x in GAPS]
# the row runs on past the outer gaps, so each end has a stack of its own
for x, n in STACKS + [(grid(4), 2), (grid(SPAN - 4), 2)]:
    via_array("via2", x, Y_BUS1 + BUS_H / 2, n, 10)
    via_array("via3", x, Y_BUS1 + BUS_H / 2, n, 10)
for x, n in STACKS:
    via_array("via1", x, Y_PTAP1 + 0.25, 3, 1)
    via_array("via2", x, Y_PTAP1 + 0.25, n, 3 - n)
    via_array("via3", x, Y_PTAP1 + 0.25, n, 3 - n)

# current sources: two rows of W=10 fingers, one either side of the trim
# arrays at the centre, both halves of every cell mirrored about the centre
HALF = SLOTS + 2 * DUMMIES
GAP = 46
HALVES = ((SPAN - GAP) // 2 - HALF, (SPAN + GAP) // 2)
ROW_FIRST, ROW_LAST = HALVES[0], HALVES[1] + HALF
SOURCE_W = 10.0
Y_NBIAS = Y_BUS2 + 0.7
Y_SOURCE = Y_NBIAS + 0.6
Y_COMB2 = Y_SOURCE + SOURCE_W + 1.0
Y_PTAP2 = Y_SOURCE + SOURCE_W + 1.5


def slot_owner(s):
    c = s // 2
    return c if s % 2 == 0 else CELLS - 1 - c


def slot_x(s):
    first = HALVES[0] if s < CELLS else HALVES[1] - 2 * CELLS
    return grid(first + DUMMIES + 1 + 2 * s)


# the bus is met1 as well under each half, strapped along its length; the
# trim sources in the gap take only its met2
for first in HALVES:
    x1 = BUS_X1 if first == HALVES[0] else grid(first) - 0.2
    x2 = BUS_X2 if first == HALVES[1] else grid(first + HALF) + 0.2
    hwire("met1", x1, x2, Y_BUS1 + BUS_H / 2, BUS_H)
    for k in range(int((x2 - x1 - 1.2) / 0.96) + 1):
        via_array("via1", x1 + 0.6 + 0.96 * k, Y_BUS1 + BUS_H / 2, 1, 12)

for first in HALVES:
    last = first + HALF

    # dummy poly over field above the row, tied to VSS at its ends, so the outer
    # gates see the same poly neighbours as the inner ones without adding a device
    box("poly", grid(first - 0.5) - 0.135, Y_COMB2 - 0.165, grid(last + 0.5) + 0.135, Y_COMB2 + 0.165)
    for g in range(first, last):
        box("poly", grid(g + 0.5) - 0.25, Y_SOURCE + SOURCE_W + 0.34, grid(g + 0.5) + 0.25, Y_COMB2)
    for g in (first - 0.5, last + 0.5):
        poly_contact(grid(g), Y_COMB2)
        vwire("li", grid(g), Y_COMB2, Y_PTAP2 + 0.25, 0.17)

    # the row itself, with three end dummies a side (every terminal on VSS) so the
    # outer sources see the same diffusion and gates as the inner ones
    mos(first, HALF, Y_SOURCE, SOURCE_W, 0.5, poly_below=0.13)
    for g in range(first + DUMMIES, last - DUMMIES):
        x = grid(g + 0.5)
        box("poly", x - 0.25, Y_NBIAS, x + 0.25, Y_SOURCE)
        poly_contact(x, Y_NBIAS)
        mcon(x, Y_NBIAS)
        via1(x, Y_NBIAS)
    # end dummy gates down onto the bus
    for k in range(DUMMIES):
        for g in (first + k + 0.5, last - k - 0.5):
            box("poly", grid(g) - 0.25, Y_BUS2 - 0.45, grid(g) + 0.25, Y_SOURCE)
            poly_contact(grid(g), Y_BUS2 - 0.3)
            mcon(grid(g), Y_BUS2 - 0.3)

    # source and drain stripes: VSS down to the bus, S up to the channel
    for g in range(first, last + 1):
        x = grid(g)
        k = g - first
        if k <= DUMMIES or k >= HALF - DUMMIES or (k - DUMMIES) % 2 == 0:
            cuts("mcon", x, Y_SOURCE + 0.1, Y_SOURCE + SOURCE_W - 0.1, 0.17, 0.19)
            # narrow only where it passes the NBIAS gate contacts
            vwire("met1", x, Y_BUS2 - 0.2, Y_SOURCE, 0.23)
            vwire("met1", x, Y_SOURCE - 0.2, Y_SOURCE + SOURCE_W, 0.4)

X_NBIAS = (grid(ROW_FIRST - DUMMIES), grid(ROW_LAST + DUMMIES))

# the VSS pin runs on over the row, so that it spreads the sources' current
Y_PIN1, Y_PIN2 = Y_PTAP1 - 0.3, Y_SOURCE + SOURCE_W
hwire("met4", BUS_X1, BUS_X2, (Y_PIN1 + Y_PIN2) / 2, Y_PIN2 - Y_PIN1)
label("met4", "VSS", grid(SPAN / 2), (Y_PIN1 + Y_PIN2) / 2)

# channel: one met2 track a cell for its node S, every track the same length
Y_TRACK0 = Y_PTAP2 + 1.2
TRACK = 0.6
reach = {c: [grid(column(c) + 4), grid(column(c) + 6)] for c in range(CELLS)}
for s in range(SLOTS):
    c = slot_owner(s)
    y = Y_TRACK0 + TRACK * c
    x = slot_x(s)
    reach[c].append(x)
    cuts("mcon", x, Y_SOURCE + 0.1, Y_SOURCE + SOURCE_W - 0.1, 0.17, 0.19)
    vwire("met1", x, Y_SOURCE, y + 0.16, 0.23)
    via1(x, y)
track_x1 = min(min(xs) for xs in reach.values()) - 0.16
track_x2 = max(max(xs) for xs in reach.values()) + 0.16
for c in range(CELLS):
    hwire("met2", track_x1, track_x2, Y_TRACK0 + TRACK * c, 0.32)
# a VSS track either side, so the outer tracks see the same neighbours as the inner ones
Y_TRACK_DUMMY = (Y_TRACK0 - TRACK, Y_TRACK0 + TRACK * CELLS)
for y in Y_TRACK_DUMMY:
    hwire("met2", track_x1, track_x2, y, 0.32)
tap_row(X_LEFT, X_RIGHT, Y_PTAP2, metal=False)

# bias bus, then the cascodes with their gate straps
Y_BUS_NBIAS = Y_TRACK0 + TRACK * (CELLS + 1) + 0.4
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
for x in X_NBIAS:
    via2(x, Y_NBIAS)
    via2(x, Y_BUS_NBIAS)
    vwire("met3", x, Y_NBIAS, Y_BUS_NBIAS, 0.4)

# steering pairs on the cascode drains, a unit current through two via1 cuts
Y_XBAR = Y_CASCODE + 10.0 + 0.7
Y_STEER = Y_XBAR + 1.4
for c in range(CELLS):
    g = column(c)
    x = grid(g + 5)
    cuts("mcon", x, Y_CASCODE + 0.1, Y_CASCODE + 9.9, 0.17, 0.19)
    vwire("met1", x, Y_CASCODE, Y_XBAR, 0.23)
    via_array("via1", x, Y_XBAR, 1, 2)
    hwire("met2", grid(g + 4) - 0.2, grid(g + 8) + 0.2, Y_XBAR, 0.66)

    mos(g + 4, 4, Y_STEER, 8.0, 0.15, lvt=True, poly_below=0.45)
    for k in (4, 6, 8):
        x = grid(g + k)
        cuts("mcon", x, Y_STEER + 0.1, Y_STEER + 7.9, 0.17, 0.19)
        vwire("met1", x, Y_XBAR, Y_STEER + 8.0, 0.23)
        via_array("via1", x, Y_XBAR, 1, 2)
    for k in (5, 7):
        x = grid(g + k)
        box("poly", grid(g + k - 0.5) - 0.075, Y_STEER - 0.65, grid(g + k + 0.5) + 0.075, Y_STEER - 0.32)
        poly_contact(x, Y_STEER - 0.485)
        stack(x, Y_STEER - 0.485, "met3")
        vwire("met3", x, Y_NBOT + 0.42, Y_STEER - 0.485, 0.3)

# tail rails on met2, each between its partner and a VSS shield, so TL and TR
# see the same neighbours and no I rail faces a Q rail
RAIL_W = 1.2
SHIELD_W = 0.6
Y_RAILS = Y_STEER + 8.0 + 0.9
RAILS = {}
SHIELDS = []
y = Y_RAILS
for name in ("VSS", "TLI", "TRI", "VSS", "TLQ", "TRQ", "VSS"):
    width = SHIELD_W if name == "VSS" else RAIL_W
    y += width / 2
    if name == "VSS":
        SHIELDS.append(y)
    else:
        RAILS[name] = y
    y += width / 2 + 0.4
RAIL_X1, RAIL_X2 = grid(column(0) + 2) - 0.4, grid(column(CELLS - 1) + 7) + 0.6
for name, y in RAILS.items():
    hwire("met2", RAIL_X1, RAIL_X2, y, RAIL_W)
for y in SHIELDS:
    hwire("met2", RAIL_X1, RAIL_X2, y, SHIELD_W)
for c in range(CELLS):
    g = column(c)
    for k, side in ((5, "TL"), (7, "TR")):
        x = grid(g + k)
        y = RAILS[side + rail(c)]
        cuts("mcon", x, Y_STEER + 0.1, Y_STEER + 7.9, 0.17, 0.19)
        vwire("met1", x, Y_STEER, y, 0.23)
        via_array("via1", x, y, 1, 2)

# carrier-feedthrough trims in the gap at the row centre, the Q array the
# mirror image of the I array; u runs outward from the centre
UNIT_PITCH = 2.27
UNITS = ("VF", "V5", "V4", "V5", "V5", "V3", "V5", "V4")
UNIT_U = [1.3 + UNIT_PITCH * k for k in range(len(UNITS))]
Y_UNIT = (Y_BUS1 + 0.11, Y_BUS1 + 4.01)
Y_MERGE = Y_UNIT[0] - 0.3
Y_T1, Y_T2 = Y_NBIAS + 0.51, Y_NBIAS + 0.91
Y_SPLIT = Y_NBIAS + 1.21
Y_BAR = Y_SPLIT - 0.3
Y_JOG = Y_SPLIT + 0.9
Y_SLEVEL = Y_SPLIT + 4.3
Y_CR_TRACK, Y_CL_TRACK = Y_SPLIT + 4.85, Y_SPLIT + 5.3
Y_STEER_T = Y_SPLIT + 5.75
Y_DN = Y_STEER_T + 0.71
Y_INV_N = Y_STEER_T + 1.0
Y_VSS_RAIL = Y_INV_N + 0.21
Y_D = Y_INV_N + 0.74
Y_INV_P = Y_INV_N + 1.1
Y_VDD_RAIL = Y_INV_P + 0.42
Y_OUT = Y_STEER_T + 0.05
Y_OUT_BAR = Y_OUT - 0.3
Y_RISER = Y_PIN2 + 0.62

# split units: two rows of four under shared gates, the lower row's CR copy at
# the inner end
SPLIT_U = [1.0 + 1.3 * k for k in range(5)]
SPLIT_NETS = (("CR", "VF", "S2", "VF", "S1"), ("S0", "VF", "S2", "VF", "S1"))
U_CR = 0.4
# upper bits' common-gate devices, W=4 fingers
COMMON = (((7.8, "V4"), (9.1, "S4"), (10.4, "V4")),
          ((11.2, "S3"), (12.5, "V3")),
          ((13.3, "V5"), (14.6, "S5"), (15.9, "V5"), (17.2, "S5"), (18.5, "V5")))
U_V5 = 18.5
# NCAS cascodes, two W=4 fingers each with the drain in the middle stripe
OUTPUTS = (((13.5, "CL"), (14.36, "TL"), (15.22, "CL")), ((15.9, "CR"), (16.76, "TR"), (17.62, "CR")))
# bit of each trim cell outward from the centre, in the order of their S sources
TRIM_CELLS = (0, 2, 1, 4, 3, 5)
U_STEER = 2.24
U_VSS, U_NCAS = grid(2), grid(20)
# the codes' jog sits between the data lines' tops and the drivers' output stacks
DATA_X = [grid(column(c) + 1.5) for c in range(CELLS)]
Y_JOG_CODE = LEVEL["B"] + 0.95
# NBIAS enters each array at the outer end of the unit gate, clear of the V5 line
U_LINK = 19.05
U_PLATE = 18.9
# TL and TR rise on met4 over a column's VSS tap, 2.58 um from the nearest SL or
# SR line; the columns do not mirror about the centre, so neither do these
RISERS = {"I": (grid(14), grid(22)), "Q": (grid(18), grid(26))}


def trim_array(rail):
    side = -1 if rail == "I" else 1

    def at(u):
        return CENTRE + side * u

    def rect(layer, u1, y1, u2, y2):
        box(layer, at(u1), y1, at(u2), y2)

    def stripes(us, y, width, kind="n"):
        rect("diff", us[0] - 0.18, y, us[-1] + 0.18, y + width)
        rect("nsdm" if kind == "n" else "psdm", us[0] - 0.31, y - 0.13, us[-1] + 0.31, y + width + 0.13)
        for u in us:
            cuts("licon", at(u), y + 0.06, y + width - 0.06, 0.17, 0.17)
            vwire("li", at(u), y + 0.02, y + width - 0.02, 0.17)

    def gates(us, y1, y2, length):
        for u1, u2 in zip(us, us[1:]):
            u = (u1 + u2) / 2
            rect("poly", u - length / 2, y1, u + length / 2, y2)

    def metal(u, y, width, y1, y2):
        cuts("mcon", at(u), y + 0.1, y + width - 0.1, 0.17, 0.19)
        vwire("met1", at(u), min(y1, y), max(y2, y + width), 0.23)

    # unit sources, each W=2 L=3.2 on its own diffusion under one gate across the
    # row; the V5 copies are turned over, so that their drains join below
    drains = {}
    for u, net in zip(UNIT_U, UNITS):
        y1, y2 = Y_UNIT
        rect("diff", u - 1.0, y1, u + 1.0, y2)
        rect("nsdm", u - 1.13, y1 - 0.13, u + 1.13, y2 + 0.13)
        rows = (y1 + 0.145, y2 - 0.145)
        for y in rows:
            for k in range(5):
                square("licon", at(u - 0.68 + 0.34 * k), y, 0.085)
            rect("li", u - 0.85, y - 0.085, u + 0.85, y + 0.085)
            for k in (-1, 0, 1):
                square("mcon", at(u + 0.36 * k), y, 0.085)
            rect("met1", u - 0.51, y - 0.115, u + 0.51, y + 0.115)
        drain, source = rows if net == "V5" else rows[::-1]
        for k in (-1, 1):
            via1(at(u + 0.36 * k), source)
        drains.setdefault(net, []).append((u, drain))
    for u, y in drains["V5"]:
        vwire("met1", at(u), Y_MERGE - 0.1, y, 0.23)
    hwire("met1", at(drains["V5"][0][0]), at(U_V5), Y_MERGE, 0.2)
    vwire("met1", at(U_V5), Y_MERGE - 0.1, Y_SPLIT + 4.0, 0.23)

    # the other drains up to the two met2 tracks under the common-gate devices
    for net, track in (("VF", Y_T1), ("V4", Y_T2)):
        for u, y in drains[net]:
            vwire("met1", at(u), y, track + 0.16, 0.23)
            via1(at(u), track)
    u, y = drains["V3"][0]
    vwire("met1", at(u), y, Y_SPLIT + 0.3, 0.23)
    hwire("met2", at(UNIT_U[0]), at(SPLIT_U[3]), Y_T1, 0.2)
    hwire("met2", at(COMMON[2][0][0]), at(U_V5), Y_T1, 0.2)
    hwire("met2", at(UNIT_U[2]), at(UNIT_U[7]), Y_T2, 0.2)

    # split units: VF down to its track, S0 to S2 up to the S level, and the
    # CR copy's drain in toward the centre and up to the CR track
    for y in (Y_SPLIT, Y_SPLIT + 1.3):
        stripes(SPLIT_U, y, 0.5)
    gates(SPLIT_U, Y_BAR, Y_SPLIT + 1.93, 1.0)
    for k, u in enumerate(SPLIT_U):
        lower, upper = SPLIT_NETS[0][k], SPLIT_NETS[1][k]
        if lower == "VF":
            metal(u, Y_SPLIT, 0.5, Y_T1 - 0.16, Y_SPLIT + 1.8)
            metal(u, Y_SPLIT + 1.3, 0.5, Y_T1, Y_SPLIT + 1.8)
            via1(at(u), Y_T1)
        elif lower == upper:
            metal(u, Y_SPLIT, 0.5, Y_SPLIT, Y_SLEVEL + 0.16)
            metal(u, Y_SPLIT + 1.3, 0.5, Y_SPLIT, Y_SLEVEL + 0.16)
        else:
            metal(u, Y_SPLIT, 0.5, Y_SPLIT, Y_JOG + 0.1)
            metal(u, Y_SPLIT + 1.3, 0.5, Y_SPLIT + 1.3, Y_SLEVEL + 0.16)
            hwire("met1", at(U_CR), at(u), Y_JOG, 0.2)
            vwire("met1", at(U_CR), Y_JOG - 0.1, Y_CR_TRACK + 0.16, 0.23)
            via1(at(U_CR), Y_CR_TRACK)

    # upper bits' common-gate devices: V down to the tracks, S up to the S level
    for island in COMMON:
        us = [u for u, _ in island]
        stripes(us, Y_SPLIT, 4.0)
        gates(us, Y_BAR, Y_SPLIT + 4.13, 1.0)
        for u, net in island:
            if net.startswith("S"):
                metal(u, Y_SPLIT, 4.0, Y_SPLIT + 0.07, Y_SLEVEL + 0.16)
            elif net == "V3":
                metal(u, Y_SPLIT, 4.0, Y_SPLIT - 0.3, Y_SPLIT + 4.0)
            else:
                track = Y_T2 if net == "V4" else Y_T1
                metal(u, Y_SPLIT, 4.0, track - 0.16, Y_SPLIT + 4.0)
                via1(at(u), track)
    rect("lvtn", SPLIT_U[0] - 0.38, Y_SPLIT - 0.2, U_V5 + 0.38, Y_SPLIT + 4.2)

    # every gate of the band on one NBIAS bar, contacted at the centre
    rect("poly", 0, Y_BAR - 0.16, COMMON[2][-1][0] - 0.15, Y_BAR + 0.16)

    # steering pairs, the cells mirrored in turn so that neighbours share CL or CR
    steer = [U_STEER + 0.86 * k for k in range(13)]
    stripes(steer, Y_STEER_T, 0.42)
    sources = {"S0": [SPLIT_U[0]], "S1": [SPLIT_U[4]], "S2": [SPLIT_U[2]]}
    for island in COMMON:
        for u, net in island:
            if net.startswith("S"):
                sources.setdefault(net, []).append(u)
    for k, u in enumerate(steer):
        if k % 2:
            net = f"S{TRIM_CELLS[k // 2]}"
            metal(u, Y_STEER_T, 0.42, Y_SLEVEL - 0.16, Y_STEER_T)
            ends = sources[net] + [u]
            if max(ends) - min(ends) < 0.5:
                rect("met1", min(ends) - 0.115, Y_SLEVEL - 0.16, max(ends) + 0.115, Y_SLEVEL + 0.16)
                continue
            hwire("met2", at(min(ends)), at(max(ends)), Y_SLEVEL, 0.2)
            for end in ends:
                via1(at(end), Y_SLEVEL)
        else:
            track = Y_CL_TRACK if k % 4 == 0 else Y_CR_TRACK
            metal(u, Y_STEER_T, 0.42, track - 0.16, Y_STEER_T)
            via1(at(u), track)
    hwire("met2", at(steer[0]), at(OUTPUTS[0][2][0]), Y_CL_TRACK, 0.2)
    hwire("met2", at(U_CR), at(OUTPUTS[1][2][0]), Y_CR_TRACK, 0.2)

    # inverters above the pairs: DN sits over its cell's S stripe, so the DN gate
    # is half a pitch away; D runs on up as the inverter's gate
    for island in ((0, 1), (3, 4, 5), (7, 8, 9), (11, 12)):
        us = [steer[k] for k in island]
        stripes(us, Y_INV_N, 0.42)
        stripes(us, Y_INV_P, 0.84, kind="p")
    for j, bit in enumerate(TRIM_CELLS):
        d, dn = (2 * j + 0.5, 2 * j + 1.5) if j % 2 == 0 else (2 * j + 1.5, 2 * j + 0.5)
        u_d, u_dn, u_out = U_STEER + 0.86 * d, U_STEER + 0.86 * dn, steer[2 * j + 1]
        rect("poly", u_d - 0.075, Y_STEER_T - 0.13, u_d + 0.075, Y_D)
        rect("poly", u_d - 0.125, Y_D, u_d + 0.125, Y_INV_P + 0.97)
        rect("poly", u_dn - 0.075, Y_STEER_T - 0.13, u_dn + 0.075, Y_DN)
        poly_contact(at(u_dn), Y_DN)
        vwire("li", at(u_out), Y_DN - 0.085, Y_INV_P + 0.82, 0.17)
        rect("li", u_out, Y_DN - 0.085, u_dn, Y_DN + 0.085)

        # the code straight up from its pin on the bottom edge, under the VSS
        # pin and over the source bus, with a jog past a column's data line
        poly_contact(at(u_d), Y_D)
        mcon(at(u_d), Y_D)
        via1(at(u_d), Y_D)
        hwire("met2", at(u_d), at(U_DROPS[j]), Y_D, 0.32)
        via2(at(U_DROPS[j]), Y_D)
        x = at(U_DROPS[j])
        entry = x
        for data in DATA_X:
            if abs(x - data) < PITCH:
                entry = x + (PITCH / 2 if x > data else -PITCH / 2)
        vwire("met3", x, Y_JOG_CODE, Y_D, 0.3)
        vwire("met3", entry, 0.0, Y_JOG_CODE, 0.3)
        hwire("met3", min(x, entry) - 0.15, max(x, entry) + 0.15, Y_JOG_CODE, 0.3)
        label("met3", f"TR{rail}{bit}", entry, 0.2)

    # inverter supplies: VSS on a rail down to the pin, VDD in to the centre
    for k in (0, 4, 8, 12):
        cuts("mcon", at(steer[k]), Y_INV_N + 0.1, Y_INV_N + 0.32, 0.17, 0.19)
        cuts("mcon", at(steer[k]), Y_INV_P + 0.1, Y_INV_P + 0.74, 0.17, 0.19)
    hwire("met1", at(U_VSS), at(steer[12] + 0.145), Y_VSS_RAIL, 0.23)
    via1(at(U_VSS), Y_VSS_RAIL)
    via2(at(U_VSS), Y_VSS_RAIL)
    square("met3", at(U_VSS), Y_VSS_RAIL, 0.25)
    square("via3", at(U_VSS), Y_VSS_RAIL, 0.1)
    square("met4", at(U_VSS), Y_VSS_RAIL, 0.2)
    hwire("met1", CENTRE, at(steer[12] + 0.145), Y_VDD_RAIL, 0.6)

    # NCAS cascodes from CL and CR onto the rail's own TL and TR
    top = max(RAILS.values()) + 0.6
    for device, riser in zip(OUTPUTS, RISERS[rail]):
        us = [u for u, _ in device]
        stripes(us, Y_OUT, 4.0)
        gates(us, Y_OUT_BAR, Y_OUT + 4.13, 0.5)
        rect("lvtn", us[0] - 0.38, Y_OUT - 0.2, us[-1] + 0.38, Y_OUT + 4.2)
        for u, net in device:
            if net in ("CL", "CR"):
                track = Y_CL_TRACK if net == "CL" else Y_CR_TRACK
                metal(u, Y_OUT, 4.0, track - 0.16, Y_OUT + 4.0)
                via1(at(u), track)
            else:
                metal(u, Y_OUT, 4.0, Y_OUT, Y_RISER + 0.16)
                via1(at(u), Y_RISER)
                hwire("met2", at(u), at(riser), Y_RISER, 0.32)
                via2(at(riser), Y_RISER)
                square("met3", at(riser), Y_RISER, 0.25)
                via_array("via3", at(riser), Y_RISER, 1, 1)
                vwire("met4", at(riser), Y_RISER - 0.2, top, 0.6)
                via_array("via2", at(riser), RAILS[net + rail], 1, 2)
                via_array("via3", at(riser), RAILS[net + rail], 1, 2)
    rect("poly", OUTPUTS[0][0][0] + 0.18, Y_OUT_BAR - 0.16, U_NCAS + 0.135, Y_OUT_BAR + 0.16)
    poly_contact(at(U_NCAS), Y_OUT_BAR)
    mcon(at(U_NCAS), Y_OUT_BAR)
    via1(at(U_NCAS), Y_OUT_BAR)
    via2(at(U_NCAS), Y_OUT_BAR)
    strap = Y_BUS_NCAS
    vwire("met3", at(U_NCAS), Y_OUT_BAR, strap, 0.3)
    via2(at(U_NCAS), strap)


# shared by both arrays: the unit gate across the row and the common-gate bar,
# both on NBIAS at the centre, VDD up the centre line from the drivers' n-tap
# row, and the inverters' n-well
box("poly", CENTRE - U_LINK - 0.135, Y_UNIT[0] + 0.29, CENTRE + U_LINK + 0.135, Y_UNIT[0] + 3.49)
for y in (Y_UNIT[0] + 1.89, Y_BAR):
    poly_contact(CENTRE, y)
    mcon(CENTRE, y)
vwire("met1", CENTRE, Y_UNIT[0] + 1.89, Y_BAR, 0.23)

# the NBIAS bus stops at the gap and reaches the trims through the unit gate,
# so the codes cross NBIAS only where the source bus covers it
for side in (-1, 1):
    x = CENTRE + side * U_LINK
    poly_contact(x, Y_UNIT[0] + 1.89)
    mcon(x, Y_UNIT[0] + 1.89)
    vwire("met1", x, Y_UNIT[0] + 1.89, Y_NBIAS, 0.23)
    via1(x, Y_NBIAS)
    end = X_NBIAS[0] - 0.2 if side < 0 else X_NBIAS[1] + 0.2
    hwire("met2", min(x, end), max(x, end), Y_NBIAS, 0.32)
for y in (Y_NTAP + 0.25, Y_VDD_RAIL):
    via1(CENTRE, y)
    via2(CENTRE, y)
vwire("met3", CENTRE, Y_NTAP + 0.25, Y_VDD_RAIL, 0.3)
box("tap", CENTRE - 0.4, Y_INV_P, CENTRE + 0.4, Y_INV_P + 0.84)
box("nsdm", CENTRE - 0.53, Y_INV_P - 0.13, CENTRE + 0.53, Y_INV_P + 0.97)
cuts("licon", CENTRE, Y_INV_P + 0.06, Y_INV_P + 0.78, 0.17, 0.17)
vwire("li", CENTRE, Y_INV_P + 0.02, Y_INV_P + 0.82, 0.17)
cuts("mcon", CENTRE, Y_INV_P + 0.1, Y_INV_P + 0.74, 0.17, 0.19)
WELL_U = U_STEER + 0.86 * 12 + 0.38
box("nwell", CENTRE - WELL_U, Y_INV_P - 0.2, CENTRE + WELL_U, Y_INV_P + 1.04)
for rail in ("I", "Q"):
    trim_array(rail)

# a VSS plate on met2 between the codes and the NBIAS gates of the band,
# tied up to the VSS pin either side of the centre line
box("met2", CENTRE - U_PLATE, Y_SPLIT + 0.15, CENTRE + U_PLATE, Y_SPLIT + 3.85)
for side in (-1, 1):
    x = CENTRE + side * U_VSS
    via2(x, Y_SPLIT + 2.0)
    square("met3", x, Y_SPLIT + 2.0, 0.25)
    square("via3", x, Y_SPLIT + 2.0, 0.1)

# substrate ties between the columns, and down both sides; the same columns
# tie the shields
for c in range(CELLS):
    x = grid(column(c) + 2)
    tap_column(x, Y_CASCODE - 0.3, Y_STEER + 8.0)
    vwire("met1", x, Y_PTAP2 + 0.1, Y_CASCODE, 0.3)
    mcon(x, Y_PTAP2 + 0.25)
    for y in Y_TRACK_DUMMY:
        via1(x, y)
    vwire("met1", x, Y_STEER + 8.0, SHIELDS[-1], 0.3)
    for y in SHIELDS:
        via_array("via1", x, y, 1, 1)

# quads, each switch two 12 um halves with gates contacted at both ends.
# Stripes alternate output and tail, so TL and TR have two each. The I quad
# ends on OUTP and the Q quad on OUTN, so each output has five in all.
Y_GUARD = SHIELDS[-1] + 1.5
Y_QUAD = Y_GUARD + 3.4
QUAD_W = 12.0
STRIPES = {"I": ("OUTP", "TL", "OUTN", "TR", "OUTP", "TR", "OUTN", "TL", "OUTP"),
           "Q": ("OUTN", "TL", "OUTP", "TR", "OUTN", "TR", "OUTP", "TL", "OUTN")}
GATES = {"I": "PNPNNPNP", "Q": "NPNPPNPN"}
# each pair of lines sits symmetric about the stripes' centre, so every switch sees the same
# length of stripe to its tail line and to its output line
LINES = {"TL": Y_QUAD + 1.5, "OUTP": Y_QUAD + 4.5, "OUTN": Y_QUAD + 7.5, "TR": Y_QUAD + 10.5}
LINE_W = 1.8
Y_LO_LOW, Y_LO_HIGH = Y_QUAD + QUAD_W + 1.2, Y_QUAD + QUAD_W + 2.4
Y_LOB_LOW, Y_LOB_HIGH = Y_QUAD - 1.2, Y_QUAD - 2.4
centre = grid(SPAN / 2)
quad_first = {"I": SPAN // 2 - 12, "Q": SPAN // 2 + 4}
for name, first in quad_first.items():
    mos(first, 8, Y_QUAD, QUAD_W, 0.15, lvt=True, poly_above=0.5, poly_below=0.5)
    for k, net in enumerate(STRIPES[name]):
        x = grid(first + k)
        cuts("mcon", x, Y_QUAD + 0.1, Y_QUAD + QUAD_W - 0.1, 0.17, 0.19)
        vwire("met1", x, Y_QUAD, Y_QUAD + QUAD_W, 0.4)
        vwire("met2", x, Y_QUAD, Y_QUAD + QUAD_W, 0.4)
        cuts("via1", x, Y_QUAD + 0.1, Y_QUAD + QUAD_W - 0.1, 0.15, 0.17)
        cuts("via2", x, LINES[net] - 0.8, LINES[net] + 0.8, 0.2, 0.2)
    for net in ("TL", "TR"):
        hwire("met3", grid(first) - 0.3, grid(first + 8) + 0.3, LINES[net], LINE_W)

    # LO lines twisted at the quad centre so that both see two near and two
    # far gates, above and below the quad
    for k, gate in enumerate(GATES[name]):
        x = grid(first + k + 0.5)
        near = (k < 4) == (gate == "P")
        box("poly", x - 0.075, Y_QUAD + QUAD_W, x + 0.075, Y_QUAD + QUAD_W + 0.6)
        box("poly", x - 0.075, Y_QUAD - 0.6, x + 0.075, Y_QUAD)
        for y_contact, y_near, y_far in ((Y_QUAD + QUAD_W + 0.5, Y_LO_LOW, Y_LO_HIGH),
                                         (Y_QUAD - 0.5, Y_LOB_LOW, Y_LOB_HIGH)):
            y = y_near if near else y_far
            poly_contact(x, y_contact)
            mcon(x, y_contact)
            vwire("met1", x, y_contact, y, 0.3)
            via1(x, y)

# shared outputs across both quads
for net in ("OUTP", "OUTN"):
    hwire("met3", grid(quad_first["I"]) - 0.3, grid(quad_first["Q"] + 8) + 0.3, LINES[net], LINE_W)

# tail rails up to the quads on met4, mirrored between the rails. Both risers
# run to the top line, so TL and TR cross the same lines.
for name, first in quad_first.items():
    for net, k in (("TL", 2), ("TR", 6)) if name == "I" else (("TL", 6), ("TR", 2)):
        x = grid(first + k)
        y = RAILS[net + name]
        via_array("via2", x, y, 4, 3)
        via_array("via3", x, y, 4, 3)
        via_array("via3", x, LINES[net], 4, 4)
        vwire("met4", x, y - 0.6, max(LINES.values()) + 0.8, 1.6)

# outputs up to the top edge on met4, both risers from the lower line so that
# they have the same length
Y_TOP = Y_LO_HIGH + 3.0
for net, dx in (("OUTP", -1.0), ("OUTN", 1.0)):
    x = centre + dx
    via_array("via3", x, LINES[net], 2, 4)
    vwire("met4", x, min(LINES["OUTP"], LINES["OUTN"]) - 0.8, Y_TOP, 1.0)
    label("met4", net, x, Y_TOP - 0.3)


def lo_pair(name, first, y_near, y_far, start, labelled):
    # one line near at the start and far past the twist, the other the opposite way
    left = name == "I"
    middle = grid(first + 4)
    far_end = grid(first + 8) + 0.3 if left else grid(first) - 0.3
    sign = 1 if left else -1
    hwire("met2", start, middle - sign * 0.6, y_near, 0.32)
    via2(middle - sign * 0.6, y_near)
    vwire("met3", middle - sign * 0.6, min(y_near, y_far) - 0.2, max(y_near, y_far) + 0.2, 0.4)
    hwire("met3", middle - sign * 0.8, middle + sign * 0.8, y_far, 0.4)
    via2(middle + sign * 0.6, y_far)
    hwire("met2", middle + sign * 0.6, far_end, y_far, 0.32)
    hwire("met2", start, middle, y_far, 0.32)
    vwire("met2", middle, min(y_near, y_far), max(y_near, y_far), 0.32)
    hwire("met2", middle, far_end, y_near, 0.32)
    if labelled:
        # the start's near line takes the P gates of the left half
        near_net, far_net = ("P", "N") if left else ("N", "P")
        label("met2", f"LO{name}_{near_net}", start + sign * 0.4, y_near)
        label("met2", f"LO{name}_{far_net}", start + sign * 0.4, y_far)


# LO lines from the sides, each rail's pair swapping tracks over its quad
# centre, and down the quad's outer side to the lower pair
for name, first in quad_first.items():
    left = name == "I"
    sign = 1 if left else -1
    edge = X_LEFT if left else X_RIGHT
    outer = grid(first) - 0.9 if left else grid(first + 8) + 0.9
    link_near, link_far = outer, outer - sign * 0.7
    lo_pair(name, first, Y_LO_LOW, Y_LO_HIGH, edge, True)
    lo_pair(name, first, Y_LOB_LOW, Y_LOB_HIGH, link_far - sign * 0.2, False)
    for x, y_top, y_bottom in ((link_near, Y_LO_LOW, Y_LOB_LOW), (link_far, Y_LO_HIGH, Y_LOB_HIGH)):
        via2(x, y_top)
        via2(x, y_bottom)
        vwire("met3", x, y_bottom, y_top, 0.4)

# guard ring round the quads, tied down both sides to the bottom tap
ring_x1, ring_x2 = grid(quad_first["I"]) - 2.2, grid(quad_first["Q"] + 8) + 2.2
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
