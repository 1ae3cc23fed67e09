import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sram_column.gds")
TILE_GDS = os.path.join(ROOT, "build", "gds", "sram_column_tile.gds")
PNG = os.path.join(ROOT, "doc", "column_layout.png")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0)}
TEXTS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}
text_layer = {name: ly.layer(*number) for name, number in TEXTS.items()}

# column pitch and bitcell height
PITCH = 2.56
HALF = PITCH / 2
CELL_H = 3.135
ROWS = 16

# bitlines and the VSS shields on Metal2, shared with the next column at the edge
BITLINE_X = HALF - 0.42
SHIELD_X = HALF

# wordline strap on Metal3, 0.24 um from the 0.4 um VSS rail
STRAP = (0.44, 0.74)

# Lines of the periphery on Metal3 stay under 0.39 um wide, where the wide-line spacing starts.
LINE = 0.12
SUPPLY = 0.19

# Metal4: supply straps, and the tracks that take PCH_B, WEN and D to the bottom edge
STRAP_X = {"VSS": -0.55, "VDD": 0.55}
TRACK_X = {"PCH_B": 0.0, "WEN": -1.0, "D": 1.0}

# The straps narrow to 0.2 um below the array, so that PCH_B runs 0.35 um and WEN 0.25 um from
# them down the periphery.
PERIPHERY_STRAP = 0.1


# shapes

def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cont(cell, x, y):
    square(cell, "cont", x, y, 0.16)


def via(cell, level, x, y, below=(0.145, 0.105), above=(0.1, 0.145)):
    """A via cut with its landing pads, given as half widths and half heights."""
    lower, upper = f"m{level}", f"m{level + 1}"
    square(cell, f"via{level}", x, y, 0.19)
    if below:
        box(cell, lower, x - below[0], y - below[1], x + below[0], y + below[1])
    if above:
        box(cell, upper, x - above[0], y - above[1], x + above[0], y + above[1])


def poly_contact(cell, x, y, metal=(0.13, 0.08)):
    box(cell, "poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cont(cell, x, y)
    box(cell, "m1", x - metal[0], y - metal[1], x + metal[0], y + metal[1])


def label(cell, name, text, x, y):
    cell.shapes(text_layer[name]).insert(pya.DText(text, x, y))


# kit transistors

variants = {}


def variant(kind, w, l, ng=1):
    key = (kind, w, l, ng)
    if key not in variants:
        variants[key] = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    return variants[key]


def mos(cell, kind, w, l, x, y, ng=1, turn=0, flip=False):
    """A kit MOS with its Activ's lower left corner at (x, y), turned in quarter turns, flip mirrors x."""
    pcell = variant(kind, w, l, ng)
    trans = pya.DTrans(turn, False, 0, 0)
    if flip:
        trans = pya.DTrans.M90 * trans
    activ = pcell.dbbox_per_layer(layer["activ"]).transformed(trans)
    trans = pya.DTrans(x - activ.left, y - activ.bottom) * trans
    cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))


# cells

def bitcell():
    """VSS boundary at y = 0 and VDD boundary at the top, each shared with the mirrored neighbour."""
    cell = ly.create_cell("sram_bitcell")
    h = CELL_H

    # pull-downs share the VSS contact on the centre line, pull-ups the VDD contact
    mos(cell, "nmos", 0.84, 0.13, -0.66, 0.75)
    mos(cell, "nmos", 0.84, 0.13, -0.15, 0.75, flip=True)
    mos(cell, "pmos", 0.15, 0.25, -0.84, 2.43)
    mos(cell, "pmos", 0.15, 0.25, -0.15, 2.43, flip=True)
    box(cell, "nwell", -HALF, 2.01, HALF, h + 0.39)
    box(cell, "psd", -HALF, 2.205, HALF, h - 0.18)

    for side in (-1, 1):
        def x(value):
            return side * value

        # The pass gate is drawn here rather than placed, so that its drain joins the pull-down's
        # and needs no contact of its own; its bitline contact sits on the boundary.
        inner, outer = BITLINE_X - 0.15, BITLINE_X + 0.15
        box(cell, "activ", x(inner), -0.15, x(outer), 0.75)
        box(cell, "activ", x(0.59), 0.75, x(outer), 1.05)
        box(cell, "poly", x(inner - 0.18), 0.19, x(outer + 0.18), 0.33)

        # bitline contact, its via and the bitline
        cont(cell, x(BITLINE_X), 0)
        box(cell, "m1", x(BITLINE_X - 0.105), -0.215, x(BITLINE_X + 0.105), 0.215)
        via(cell, 1, x(BITLINE_X), 0, below=None, above=None)
        box(cell, "m2", x(BITLINE_X - 0.1), 0, x(BITLINE_X + 0.1), 1.335)

        # Away from the wordline contact the bitline steps in, 0.48 um from the shield in place
        # of 0.22 um, which takes about a third off its capacitance to the shield.
        box(cell, "m2", x(0.50), 1.135, x(BITLINE_X + 0.1), 1.335)
        box(cell, "m2", x(0.50), 1.135, x(0.70), h)

        # wordline contact on the pass gate's inner end cap, up to the strap
        box(cell, "poly", x(0.30), 0.09, x(0.60), 0.39)
        cont(cell, x(0.45), 0.24)
        box(cell, "m1", x(0.345), 0.095, x(0.555), 0.525)
        via(cell, 1, x(0.45), 0.35, below=None, above=None)
        box(cell, "m2", x(0.35), 0.205, x(0.55), 0.925)
        via(cell, 2, x(0.45), sum(STRAP) / 2, below=None, above=None)

        # Shield, tied to the VSS rail. Its Metal1 foot stands between this column's bitline pad
        # and the next one's, which Metal2 alone leaves in sight of each other.
        box(cell, "m2", x(SHIELD_X - 0.1), 0, x(SHIELD_X + 0.1), h)
        via(cell, 1, x(SHIELD_X), 0, below=(0.105, 0.215), above=None)
        via(cell, 2, x(SHIELD_X), 0, below=None, above=None)

        # inverter gate
        box(cell, "poly", x(0.19), 1.665, x(0.32), 2.36)
        box(cell, "poly", x(0.19), 2.20, x(0.47), 2.36)

        # storage node
        box(cell, "m1", x(0.875), 1.025, x(1.035), 2.71)
        box(cell, "m1", x(0.43), 1.025, x(1.02), 1.185)
        box(cell, "m1", x(0.61), 2.45, x(1.035), 2.71)

    # cross-coupling
    poly_contact(cell, 0.14, 1.85)
    box(cell, "m1", -1.02, 1.77, 0.27, 1.93)
    poly_contact(cell, -0.34, 2.19)
    box(cell, "m1", -0.47, 2.11, 1.02, 2.27)

    # substrate tie and VSS
    box(cell, "activ", -0.15, -0.21, 0.15, 0.21)
    box(cell, "psd", -0.27, -0.24, 0.27, 0.24)
    cont(cell, 0, 0)
    box(cell, "m1", -0.145, -0.105, 0.145, 0.105)
    box(cell, "m1", -0.08, 0, 0.08, 0.75)
    via(cell, 1, 0, 0, below=None, above=None)
    via(cell, 2, 0, 0, below=None, above=None)
    box(cell, "m2", -0.1, -0.36, 0.1, 0.36)

    # well tie and VDD
    box(cell, "activ", -0.25, h - 0.15, 0.25, h + 0.15)
    cont(cell, 0, h)
    box(cell, "m1", -0.25, h - 0.105, 0.25, h + 0.105)
    box(cell, "m1", -0.08, 2.45, 0.08, h)
    via(cell, 1, 0, h, below=None, above=None)
    box(cell, "m2", -0.19, h - 0.19, 0.19, h + 0.19)
    via(cell, 2, 0, h, below=None, above=None)

    # supply rails and the wordline strap
    box(cell, "m3", -SHIELD_X - 0.1, -0.2, SHIELD_X + 0.1, 0.2)
    box(cell, "m3", -HALF, h - 0.2, HALF, h + 0.2)
    box(cell, "m3", -HALF, STRAP[0], HALF, STRAP[1])
    return cell


def array():
    """Rows 15 at the bottom to 0 at the top, mirrored in pairs, with VDD boundaries at both ends."""
    cell = ly.create_cell("sram_array")
    unit = bitcell()
    for row in range(ROWS):
        base = (ROWS - 1 - row) * CELL_H
        if row % 2:
            trans = pya.DTrans(0, base + CELL_H) * pya.DTrans.M0
        else:
            trans = pya.DTrans(0, base)
        cell.insert(pya.DCellInstArray(unit.cell_index(), trans))

    # supply straps
    height = ROWS * CELL_H
    for net, x in STRAP_X.items():
        box(cell, "m4", x - 0.19, 0, x + 0.19, height + 0.25)
    for boundary in range(ROWS + 1):
        via(cell, 3, STRAP_X["VSS"] if boundary % 2 else STRAP_X["VDD"], boundary * CELL_H,
            below=None, above=None)
    return cell


def wordline_y(row):
    """Middle of a row's strap."""
    base = (ROWS - 1 - row) * CELL_H
    middle = sum(STRAP) / 2
    return base + CELL_H - middle if row % 2 else base + middle


def bitline_via(cell, y, pad=(0.145, 0.105)):
    for side in (-1, 1):
        via(cell, 1, side * BITLINE_X, y, below=pad, above=None)
    bitline_ends.append((cell, y - 0.145))


bitline_ends = []


def line(cell, y, half=LINE):
    """A Metal3 line across the pitch, which joins the next column's."""
    box(cell, "m3", -HALF, y - half, HALF, y + half)


def up_to_track(cell, net, y):
    """Metal3 at (x, y) up to the net's Metal4 track, which runs to the bottom edge."""
    via(cell, 3, TRACK_X[net], y, below=(0.1, 0.145), above=(0.1, 0.145))
    track_tops[net] = (cell, y + 0.145)


track_tops = {}
pin_tops = {}
PIN_X = {"Q": -0.87}
SAEB_X = -0.41
CLRB_X = 1.0


def supply_via(cell, x, y, rail):
    """M1 up to an M3 line and the M4 strap above it, for a supply contact at (x, y)."""
    via(cell, 1, x, y, below=(0.145, 0.105), above=(0.19, 0.19))
    via(cell, 2, x, y, below=None, above=None)
    line(cell, y, SUPPLY)
    via(cell, 3, STRAP_X[rail], y, below=None, above=None)


def tie_row(cell, y, rail, reach=1.1):
    """A tie across the column under an M1 rail, taken up to the M3 line and the strap, or with no
    rail out to the shields at the column edges."""
    box(cell, "activ", -reach, y - 0.15, reach, y + 0.15)
    if rail != "VDD":
        box(cell, "psd", -HALF, y - 0.18, HALF, y + 0.18)
    for step in range(-2, 3):
        cont(cell, step * (reach - 0.17) / 2, y)
    box(cell, "m1", -HALF, y - 0.105, HALF, y + 0.105)
    if rail:
        supply_via(cell, 0, y, rail)
    else:
        for side in (-1, 1):
            via(cell, 1, side * SHIELD_X, y, below=(0.105, 0.145), above=None)


def shield_tie(cell, y):
    """The shields down to a VSS line at the column edge."""
    for side in (-1, 1):
        via(cell, 2, side * SHIELD_X, y, below=None, above=None)
    box(cell, "m3", -SHIELD_X - 0.1, y - SUPPLY, SHIELD_X + 0.1, y + SUPPLY)


def precharge(cell):
    """Two PMOS sharing the VDD contact below the array's bottom well tie, the equaliser under them."""
    mos(cell, "pmos", 0.6, 0.13, -0.66, -1.08)
    mos(cell, "pmos", 0.6, 0.13, -0.15, -1.08, flip=True)
    box(cell, "m1", -0.08, -0.48, 0.08, -0.105)
    for side in (-1, 1):
        box(cell, "m1", side * (BITLINE_X + 0.145), -0.885, side * 0.43, -0.675)
    bitline_via(cell, -0.78)

    # PCH_B: both gates and the equaliser's joined by a poly bar, contacted on both sides so that
    # BL and BLB see the same coupling to it
    box(cell, "poly", -0.55, -1.47, 0.55, -1.25)
    mos(cell, "pmos", 0.3, 0.13, -0.405, -1.99)
    box(cell, "poly", -0.065, -1.69, 0.065, -1.47)
    for side in (-1, 1):
        poly_contact(cell, side * 0.45, -1.39, metal=(0.19, 0.12))
        via(cell, 1, side * 0.45, -1.39, below=None, above=(0.1, 0.36))
        via(cell, 2, side * 0.45, -1.39, below=None, above=None)
    line(cell, -1.39)
    up_to_track(cell, "PCH_B", -1.39)
    for side in (-1, 1):
        box(cell, "m1", side * (BITLINE_X + 0.145), -1.92, side * 0.175, -1.76)
    bitline_via(cell, -1.84)


def write_driver(cell):
    """Keepers and the data inverter in the precharge well, then the NMOS stacks in one strip.

    Drawn 0.1 um above its place, which the column adds, to clear the lowered equaliser.
    """
    mos(cell, "pmos", 0.15, 0.13, -0.72, -2.92)
    mos(cell, "pmos", 0.15, 0.13, -0.15, -2.92, flip=True)

    # keeper gates, crossed
    edge = BITLINE_X + 0.145
    poly_contact(cell, -0.36, -2.38)
    box(cell, "m1", -0.49, -2.46, edge, -2.30)
    poly_contact(cell, 0.36, -3.16)
    box(cell, "m1", -edge, -3.24, 0.49, -3.08)
    box(cell, "m1", -0.65, -3.08, -0.49, -2.90)
    box(cell, "m1", 0.49, -2.64, 0.65, -2.46)
    via(cell, 1, BITLINE_X, -2.355, above=None)
    via(cell, 1, -BITLINE_X, -3.185, above=None)

    # VDD spine to the array's bottom well tie
    box(cell, "m1", -0.175, -2.90, 0.175, -2.64)
    via(cell, 1, 0, -2.77, below=None, above=None)
    mos(cell, "pmos", 0.3, 0.13, -0.15, -4.00)
    box(cell, "m1", -0.16, -4.00, 0.16, -3.70)
    via(cell, 1, 0, -3.85, below=None, above=None)
    box(cell, "m2", -0.1, -3.995, 0.1, 0.1)
    box(cell, "nwell", -HALF, -4.31, HALF, 0.1)
    box(cell, "psd", -0.9, -4.30, 0.9, -0.18)

    # data inverter NMOS on the D gate line
    mos(cell, "nmos", 0.15, 0.13, -0.18, -4.92)
    box(cell, "poly", 0.19, -5.31, 0.32, -4.16)
    box(cell, "m1", -0.12, -5.145, 0.09, -4.64)
    via(cell, 1, -0.015, -5.0, below=None, above=None)

    # DB and D across to the gates of the stacks, D up to its track
    strip = -7.25
    box(cell, "m1", 0.43, -4.90, 0.62, -3.70)
    box(cell, "m1", -0.48, -4.36, 0.62, -4.20)
    box(cell, "m1", -0.48, -5.66, -0.32, -4.20)
    poly_contact(cell, 0.40, -5.16)
    box(cell, "m1", 0.27, -5.66, 0.54, -5.08)
    for side in (-1, 1):
        poly_contact(cell, side * 0.855, -5.58)
        box(cell, "m1", side * 0.985, -5.66, side * 0.30, -5.50)
    via(cell, 1, 0.42, -5.26, below=None, above=(0.1, 0.36))
    via(cell, 2, 0.42, -5.26, below=None, above=None)
    box(cell, "m3", 0.275, -5.26 - LINE, TRACK_X["D"] + 0.1, -5.26 + LINE)
    up_to_track(cell, "D", -5.26)

    # The stacks are drawn without the kit cells, BL, WEN, NL, DB, VSS from the centre line out
    # and mirrored for BLB, so that the bitline contacts lie inside and the diffusion at the
    # column edge is VSS, which the next column's joins.
    for side in (-1, 1):
        def x(value):
            return side * value

        box(cell, "activ", x(0.14), strip, x(HALF), strip + 1.0)
        box(cell, "poly", x(0.48), strip - 0.49, x(0.61), strip + 1.18)
        box(cell, "poly", x(0.79), strip - 0.18, x(0.92), -5.58)
        for step in (0.15, 0.5, 0.85):
            cont(cell, x(0.29), strip + step)
            cont(cell, x(1.11), strip + step)
        box(cell, "m1", x(0.21), strip + 0.02, x(0.37), strip + 1.405)
        box(cell, "m1", x(0.21), strip + 1.195, x(BITLINE_X + 0.145), strip + 1.405)
        box(cell, "m1", x(1.03), strip - 1.25, x(1.19), strip + 0.98)
    bitline_via(cell, strip + 1.3)

    # WEN
    box(cell, "poly", -0.61, strip - 0.49, 0.61, strip - 0.36)
    for side in (-1, 1):
        poly_contact(cell, side * 0.45, strip - 0.62, metal=(0.15, 0.15))
        via(cell, 1, side * 0.45, strip - 0.62, below=None, above=None)
        via(cell, 2, side * 0.45, strip - 0.62, below=None, above=None)
        box(cell, "m2", side * 0.35, strip - 0.765, side * 0.55, strip - 0.045)
    line(cell, strip - 0.62)
    up_to_track(cell, "WEN", strip - 0.62)

    # VSS of the data inverter down the centre line to the tie row
    box(cell, "m2", -0.115, strip - 1.25, 0.085, -4.855)
    tie_row(cell, strip - 1.25, "VSS")
    shield_tie(cell, strip - 1.25)
    return strip - 1.25


def sense_sizes():
    """Kind, width and length of each device of the sense amplifier, by instance name."""
    sizes = {}
    with open(os.path.join(ROOT, "spice", "sram_sense.spice")) as netlist:
        for line in netlist:
            words = line.split()
            if not words or not words[0].upper().startswith("X") or len(words) < 6:
                continue
            values = dict(word.lower().split("=") for word in words[6:] if "=" in word)
            if "w" in values and "l" in values:
                kind = "pmos" if "pmos" in words[5].lower() else "nmos"
                sizes[words[0].upper()] = (kind, float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    return sizes


SENSE = sense_sizes()


def device(cell, name, x, y, flip=False, ng=1):
    kind, w, l = SENSE[name]
    mos(cell, kind, w, l, x, y, ng=ng, flip=flip)


def length_of(name):
    kind, w, l = SENSE[name]
    return variant(kind, w, l).dbbox_per_layer(layer["activ"]).width()


def mirrored(cell, left, right, y):
    """Two devices mirrored about the centre line, sharing the contact on it."""
    device(cell, left, 0.15 - length_of(left), y)
    device(cell, right, -0.15, y, flip=True)


def sense_amp(cell):
    """Latch, tail, isolation, restore pull-ups and buffers, then the output latch, the Q driver
    and the keepers, with SAE, ISO, CLRB and SAEB taken to the bottom edge.

    Every pair is mirrored about the centre line with SN on the left. Devices are placed by hand
    and sized from spice/sram_sense.spice.
    """
    # well tie of the latch's well
    box(cell, "activ", -0.35, -0.93, 0.35, -0.63)
    for x in (-0.2, 0.2):
        cont(cell, x, -0.78)
    box(cell, "m1", -0.38, -0.885, 0.38, -0.675)
    supply_via(cell, 0, -0.78, "VDD")

    # latch
    top = -1.30
    mirrored(cell, "XPLL", "XPLR", top - SENSE["XPLL"][1])
    bottom_p = top - SENSE["XPLL"][1]
    box(cell, "m1", -0.08, top, 0.08, -0.885)
    box(cell, "psd", -HALF, bottom_p - 0.18, HALF, top + 0.18)

    # The straps cross once on the centre line, SN's over Metal3 and SNB's on Metal1. Each node
    # lands on Metal2 at the two mirror places of the other's, so that only the crossing itself
    # differs between them.
    y_a = bottom_p - 0.48
    y_b = y_a - 0.61
    top_n = y_b - 0.8
    bottom_n = top_n - SENSE["XNLL"][1]
    mirrored(cell, "XNLL", "XNLR", bottom_n)
    box(cell, "nwell", -HALF, (bottom_p - 0.31 + top_n + 0.31) / 2, HALF, -0.39)
    for side in (-1, 1):
        def x(value):
            return side * value

        box(cell, "m1", x(0.56), bottom_p - 0.16, x(0.93), top)
        box(cell, "m1", x(0.77), bottom_n, x(0.93), bottom_p)
        box(cell, "m1", x(0.56), bottom_n, x(0.93), top_n)
        box(cell, "poly", x(0.19), top_n, x(0.45), bottom_p)
        poly_contact(cell, x(0.40), y_b, metal=(0.13, 0.08))
        for y in (y_a, y_b):
            via(cell, 1, x(0.37), y, below=(0.105, 0.145), above=None)
            box(cell, "m2", x(0.19), y - 0.2, x(0.55), y + 0.2)
    for side in (-1, 1):
        box(cell, "m1", side * 0.59, y_b - 0.145, side * 0.265, y_b + 0.145)
    box(cell, "m1", -0.93, y_a - 0.105, -0.265, y_a + 0.105)
    box(cell, "m1", -0.08, y_a - 0.105, 0.93, y_a + 0.105)
    box(cell, "m1", -0.08, y_b - 0.08, 0.08, y_a + 0.08)
    box(cell, "m1", -0.53, y_b - 0.08, 0.08, y_b + 0.08)
    for x, y in ((-0.37, y_a), (0.37, y_b)):
        via(cell, 2, x, y, below=None, above=None)
    box(cell, "m3", -0.515, y_a - 0.1, 0.1, y_a + 0.1)
    box(cell, "m3", -0.1, y_b - 0.1, 0.1, y_a + 0.1)
    box(cell, "m3", -0.1, y_b - 0.1, 0.515, y_b + 0.1)

    # a Metal3 stub on SNB stands for SN's Metal3 crossing, so that both nodes carry the same
    # capacitance
    via(cell, 2, 0.41, y_a, below=None, above=None)
    box(cell, "m3", 0.31, y_a - 0.145, 0.51, y_a + 0.575)

    # Tail under the latch, TAIL on the centre line and VSS outside. The two VSS columns are
    # joined on Metal2 and taken up to the VSS strap on the left.
    kind, w, l = SENSE["XNT"]
    finger = w / 2
    top_t = bottom_n - 0.54
    bottom_t = top_t - finger
    strip(cell, -0.66, bottom_t, finger, "cgcgc", l=l)
    box(cell, "m1", -0.08, top_t - 0.2, 0.08, bottom_n)
    y_vss = bottom_t + finger / 2
    for side in (-1, 1):
        via(cell, 1, side * 0.45, y_vss, below=(0.105, 0.145), above=None)
    box(cell, "m2", -0.55, y_vss - 0.145, 0.55, y_vss + 0.145)
    via(cell, 2, -0.45, y_vss, below=None, above=None)
    box(cell, "m3", -0.65, y_vss - 0.24, -0.35, y_vss + 0.24)
    via(cell, 3, STRAP_X["VSS"], y_vss, below=None, above=None)

    # SAE across the column under the tail, and on down the centre line to the bottom edge
    box(cell, "poly", -0.32, bottom_t - 0.31, 0.32, bottom_t - 0.18)
    y_sen = bottom_t - 0.33
    sen_stack(cell, y_sen)
    line(cell, y_sen, 0.1)

    # The tail's substrate tie is the write driver's tie row above, 6.5 um from its far end, so
    # the isolation's well can start 0.32 um below the tail.
    well_top = bottom_t - 0.32
    y_well = y_sen - 0.41
    box(cell, "activ", -0.49, y_well - 0.15, 0.49, y_well + 0.15)
    for x in (-0.34, 0, 0.34):
        cont(cell, x, y_well)
    box(cell, "m1", -0.59, y_well - 0.105, 0.59, y_well + 0.105)
    for side in (-1, 1):
        via(cell, 1, side * 0.44, y_well, below=None, above=(0.1, 0.36))
        via(cell, 2, side * 0.44, y_well - 0.1, below=None, above=None)
        box(cell, "m3", side * 0.31, y_well - 0.3, side * 0.695, y_well + 0.1)
    via(cell, 3, STRAP_X["VDD"], y_well - 0.1, below=None, above=None)

    # Isolation. SN and SNB take the outer contacts, so that their columns run straight down to
    # the buffers, and the bitlines turn in on Metal2 to the inner ones. ISO comes up the centre
    # line on Metal2 to a contact on each gate, and joins the next column's on Metal3.
    top_i = y_well - 0.5
    bottom_i = top_i - SENSE["XPIL"][1]
    middle_i = (top_i + bottom_i) / 2
    device(cell, "XPIL", -1.01, bottom_i, flip=True)
    device(cell, "XPIR", 0.2, bottom_i)
    y_iso = bottom_i - 0.33
    for side in (-1, 1):
        def x(value):
            return side * value

        box(cell, "m1", x(0.77), bottom_i, x(0.93), bottom_n)
        box(cell, "m1", x(0.305), middle_i - 0.145, x(0.515), middle_i + 0.145)
        via(cell, 1, x(0.41), middle_i, below=None, above=None)
        box(cell, "m2", x(0.31), middle_i - 0.145, x(0.51), middle_i + 0.145)
        box(cell, "m2", x(0.31), middle_i - 0.1, x(BITLINE_X + 0.1), middle_i + 0.1)
        box(cell, "poly", x(0.54), y_iso, x(0.67), bottom_i)
        poly_contact(cell, x(0.5), y_iso, metal=(0.16, 0.145))
        box(cell, "m1", x(0.78), bottom_i, x(1.02), bottom_i + 0.2)
        via(cell, 1, x(0.5), y_iso, below=None, above=None)
        via(cell, 2, x(0.5), y_iso, below=None, above=None)
        box(cell, "m3", x(0.355), y_iso - 0.1, x(HALF), y_iso + 0.1)
    bitline_ends.append((cell, middle_i - 0.145))
    box(cell, "m2", -0.645, y_iso - 0.1, 0.645, y_iso + 0.1)
    box(cell, "m1", -0.08, y_iso, 0.08, y_well)

    # sense node restore, CLRB across the column on Metal3 and down the right side
    top_u = y_iso - 0.51
    bottom_u = top_u - SENSE["XPCL"][1]
    mirrored(cell, "XPCL", "XPCR", bottom_u)
    y_cl = bottom_u - 0.33
    box(cell, "poly", -0.65, y_cl + 0.02, 0.65, bottom_u - 0.18)
    for side in (-1, 1):
        def x(value):
            return side * value

        box(cell, "m1", x(0.43), bottom_u, x(1.02), top_u)
        poly_contact(cell, x(0.5), y_cl, metal=(0.16, 0.145))
        stack(cell, x(0.5), y_cl, (1, 2), m1=None)
        box(cell, "m3", x(0.4), y_cl - 0.1, x(HALF), y_cl + 0.1)

    # Sense node buffers, SN and SNB into their gates from the outside on poly. The NMOS halves
    # take VSS on their outer contacts, out to the shields at the column edges, and SN and SNB
    # go on down on Metal2 from here.
    top_b = y_cl - 0.51
    mirrored(cell, "XPBL", "XPBR", top_b - SENSE["XPBL"][1])
    bottom_b = top_b - SENSE["XPBL"][1]
    box(cell, "m1", -0.08, bottom_b, 0.08, y_iso)
    y_gate = bottom_b - 0.31
    top_bn = y_gate - 0.31
    bottom_bn = top_bn - SENSE["XNBL"][1]
    box(cell, "nwell", -HALF, y_gate, HALF, well_top)
    box(cell, "psd", -HALF, bottom_b - 0.18, HALF, top_i + 0.3)
    for side in (-1, 1):
        def x(value):
            return side * value

        strip(cell, x(1.0) if side < 0 else 0.19, bottom_bn, SENSE["XNBL"][1], "cgc")
        box(cell, "m1", x(0.86), y_gate - 0.13, x(1.02), bottom_i)
        box(cell, "poly", x(0.19), y_gate - 0.065, x(1.09), y_gate + 0.065)
        box(cell, "poly", x(0.19), y_gate - 0.065, x(0.32), bottom_b)
        box(cell, "poly", x(0.53), top_bn + 0.07, x(1.09), y_gate + 0.065)
        poly_contact(cell, x(0.94), y_gate, metal=(0.08, 0.13))
        box(cell, "m1", x(0.765), y_gate - 0.145, x(1.02), y_gate + 0.145)
        via(cell, 1, x(0.87), y_gate, below=None, above=None)
        box(cell, "m1", x(0.26), bottom_b - 0.08, x(0.59), bottom_b + 0.08)
        box(cell, "m1", x(0.26), top_bn - 0.1, x(0.42), bottom_b)
        box(cell, "m1", x(0.77), bottom_bn + 0.03, x(SHIELD_X + 0.105), bottom_bn + 0.5)
        via(cell, 1, x(SHIELD_X), bottom_bn + 0.3, below=None, above=None)

    # Output latch NMOS: OB, SNBI, NSO, SAE, VSS, SAE, NRO, SNI, O, with OB and O on the same
    # sides as in the PMOS below. SNI crosses to its gate on a poly jumper under SNBI's Metal1.
    y_j = bottom_bn - 0.51
    y_k = y_j - 0.46
    top_o = y_k - 0.22
    bottom_o = top_o - SENSE["XNRO"][1]
    strip(cell, -0.97, bottom_o, SENSE["XNRO"][1], "cggcggc")
    box(cell, "m1", -0.42, y_j - 0.08, -0.04, y_j + 0.08)
    box(cell, "m1", -0.42, y_j - 0.08, -0.26, top_bn)
    poly_contact(cell, -0.17, y_j, metal=(0.08, 0.08))
    box(cell, "poly", -0.17, y_j - 0.065, 0.63, y_j + 0.065)
    box(cell, "poly", 0.50, top_o, 0.63, y_j + 0.065)
    box(cell, "m1", 0.26, y_k - 0.08, 0.42, top_bn)
    box(cell, "m1", -0.79, y_k - 0.08, 0.42, y_k + 0.08)
    poly_contact(cell, -0.66, y_k, metal=(0.13, 0.08))
    box(cell, "poly", -0.63, top_o, -0.50, y_k)

    # SAE on the right, VSS down the centre to a tie and its vias on the left
    y_s = bottom_o - 0.51
    box(cell, "poly", -0.32, bottom_o - 0.49, 0.45, bottom_o - 0.36)
    for side in (-1, 1):
        box(cell, "poly", side * 0.19, bottom_o - 0.49, side * 0.32, bottom_o)
    poly_contact(cell, 0.45, y_s, metal=(0.105, 0.215))
    stack(cell, 0.45, y_s, (1, 2), m1=None)
    box(cell, "m3", -0.1, y_s - 0.1, 0.55, y_s + 0.1)

    # SAE's Metal2 pad at the contact faces SNB, so a Metal2 stub on SAE faces SN across the centre
    # line to keep their coupling to SAE alike
    box(cell, "m2", -0.55, y_s + 0.02, -0.35, y_s + 0.74)
    via(cell, 2, -0.45, y_s + 0.5, below=None, above=None)
    box(cell, "m3", -0.6, y_s + 0.4, 0.1, y_s + 0.6)

    y_tie = y_s - 0.55
    box(cell, "m1", -0.08, y_tie, 0.08, bottom_o + 0.1)
    box(cell, "activ", -0.32, y_tie - 0.15, 0.32, y_tie + 0.15)
    box(cell, "psd", -0.42, y_tie - 0.18, 0.42, y_tie + 0.18)
    for x in (-0.17, 0.17):
        cont(cell, x, y_tie)
    box(cell, "m1", -0.555, y_tie - 0.105, 0.30, y_tie + 0.105)
    supply_stack(cell, -0.41, y_tie, "VSS")

    # Output latch PMOS: OB, SN, PSO, SAEB, VDD, SAEB, PRO, SNB, O. SN and SNB come down on Metal2
    # and step in to their gates above it, SAEB leaves below it.
    top_p = y_tie - 1.225
    bottom_p2 = top_p - SENSE["XPSO"][1]
    strip(cell, -0.97, bottom_p2, SENSE["XPSO"][1], "cggcggc")
    y_j = top_p + 0.51
    for side in (-1, 1):
        def x(value):
            return side * value

        box(cell, "m1", x(0.90), top_p - 0.3, x(0.74), bottom_o + 0.1)
        box(cell, "poly", x(0.50), top_p, x(0.63), y_j)
        poly_contact(cell, x(0.45), y_j, metal=(0.105, 0.215))
        via(cell, 1, x(0.45), y_j, below=None, above=(0.1, 0.145))
        box(cell, "m2", x(0.97), y_j - 0.1, x(0.35), y_j + 0.1)
        box(cell, "m2", x(0.77), y_j - 0.1, x(0.97), y_gate + 0.145)
    # O and OB leave the latch PMOS on Metal2 at the edges, VDD runs down the centre to a well tie
    for side in (-1, 1):
        y = bottom_p2 + 0.35
        box(cell, "m1", side * 0.715, y - 0.145, side * 0.925, y + 0.145)
        via(cell, 1, side * 0.82, y, below=None, above=None)
        box(cell, "m2", side * 0.72, y + 0.145, side * 0.92, y - 0.145)

    # SAEB on a poly bar that joins the next column's, contacted at the left end and taken in on
    # Metal1 to the only free Metal2 place beside ISO, then down on Metal3
    y_sb = bottom_p2 - 0.425
    for side in (-1, 1):
        box(cell, "poly", side * 0.19, y_sb, side * 0.32, bottom_p2)
    box(cell, "poly", -HALF, y_sb - 0.065, HALF, y_sb + 0.065)
    poly_contact(cell, -1.05, y_sb, metal=(0.13, 0.08))
    box(cell, "m1", -1.05, y_sb - 0.08, SAEB_X, y_sb + 0.08)
    via(cell, 1, SAEB_X, y_sb, below=(0.145, 0.105), above=(0.1, 0.36))
    via(cell, 2, SAEB_X, y_sb, below=None, above=(0.1, 0.145))
    y_nt = y_sb - 0.35
    box(cell, "activ", -0.3, y_nt - 0.15, 0.3, y_nt + 0.15)
    cont(cell, 0, y_nt)
    box(cell, "m1", -0.08, y_nt - 0.13, 0.08, bottom_p2 + 0.2)
    box(cell, "m1", -0.08, y_nt - 0.105, 0.555, y_nt + 0.105)
    supply_stack(cell, 0.41, y_nt, "VDD")
    box(cell, "psd", -HALF, y_sb - 0.1, HALF, y_tie)

    # Q driver, each device as two halves mirrored about the centre line, Q down on Metal2
    kind, w, l = SENSE["XPQ"]
    top_q = y_sb - 0.83
    bottom_q = top_q - w / 2
    pair(cell, kind, w / 2, l, bottom_q)
    box(cell, "m1", -0.08, bottom_q, 0.08, y_nt)
    box(cell, "nwell", -HALF, bottom_q - 0.31, HALF, top_p + 0.31)
    kind, w, l = SENSE["XNQ"]
    top_qn = bottom_q - 0.62
    bottom_qn = top_qn - w / 2
    pair(cell, kind, w / 2, l, bottom_qn)
    y_q = (bottom_q + top_qn) / 2
    for side in (-1, 1):
        box(cell, "poly", side * 0.19, top_qn, side * 0.32, bottom_q)
        box(cell, "m1", side * 0.43, top_qn, side * 0.59, bottom_q)
    box(cell, "m1", -0.59, y_q - 0.08, 0.59, y_q + 0.08)
    via(cell, 1, -0.41, y_q, below=(0.105, 0.145), above=(0.1, 0.145))
    box(cell, "poly", -0.32, bottom_qn - 0.31, 0.32, bottom_qn - 0.18)
    poly_contact(cell, -0.45, bottom_qn - 0.33, metal=(0.13, 0.08))
    box(cell, "m1", -0.97, bottom_qn - 0.435, -0.45, bottom_qn - 0.225)
    via(cell, 1, -0.82, bottom_qn - 0.33, below=None, above=(0.1, 0.145))

    # substrate tie, out to the shields at the edges
    y_vt = bottom_qn - 0.75
    tie_row(cell, y_vt, None, reach=0.97)
    box(cell, "m1", -0.08, y_vt, 0.08, bottom_qn)

    # keepers, NMOS over PMOS with their gates crossed between them
    top_kn = y_vt - 0.48
    bottom_kn = top_kn - 0.3
    mirrored(cell, "XNKB", "XNKO", bottom_kn)
    box(cell, "m1", -0.08, bottom_kn, 0.08, y_vt)
    bottom_kp = bottom_kn - 1.28
    mirrored(cell, "XPKB", "XPKO", bottom_kp)
    cross_couple(cell, bottom_kn, (0.22, 0.61), (0.75, 0.91))
    for side in (-1, 1):
        box(cell, "m1", side * 0.91, bottom_kp + 0.02, side * 0.75, bottom_kn + 0.28)
        box(cell, "m1", side * 0.715, bottom_kn + 0.005, side * 0.925, bottom_kn + 0.295)
        via(cell, 1, side * 0.82, bottom_kn + 0.15, below=None, above=(0.1, 0.145))
        box(cell, "m2", side * 0.72, bottom_kn + 0.005, side * 0.92, bottom_p2 + 0.495)
    well_d = bottom_kn - 0.5
    y_wd = bottom_kp - 0.5
    box(cell, "activ", -0.49, y_wd - 0.15, 0.49, y_wd + 0.15)
    for x in (-0.34, 0, 0.34):
        cont(cell, x, y_wd)
    box(cell, "m1", -0.555, y_wd - 0.105, 0.555, y_wd + 0.105)
    box(cell, "m1", -0.08, y_wd, 0.08, bottom_kp + 0.02)
    supply_stack(cell, 0.41, y_wd, "VDD")
    box(cell, "psd", -HALF, bottom_kp - 0.23, HALF, bottom_kp + 0.53)
    bottom = y_wd - 0.39
    box(cell, "nwell", -HALF, bottom, HALF, well_d)

    # Q leaves the driver on Metal2 and steps out past the keepers to its track at the edge
    y_step = bottom_kn - 0.45
    box(cell, "m2", PIN_X["Q"] - 0.1, y_step - 0.1, -0.31, y_step + 0.1)
    box(cell, "m2", -0.51, y_step - 0.1, -0.31, y_q)
    pin_tops["Q"] = (cell, y_step)

    # control lines down to the bottom edge
    box(cell, "m3", -0.1, bottom, 0.1, y_sen)
    box(cell, "m2", -0.1, bottom, 0.1, y_iso + 0.1)
    box(cell, "m3", CLRB_X - 0.1, bottom, CLRB_X + 0.1, y_cl + 0.1)
    box(cell, "m3", SAEB_X - 0.1, bottom, SAEB_X + 0.1, y_sb)
    bottom_lines.update(SAE=("m3", 0), ISO=("m2", 0), CLRB=("m3", CLRB_X), SAEB=("m3", SAEB_X))
    return bottom


bottom_lines = {}


def supply_stack(cell, x, y, rail):
    """Vias from Metal1 at (x, y) up to the rail's Metal4 strap."""
    outward = -1 if rail == "VSS" else 1
    via(cell, 1, x, y, below=None, above=(0.1, 0.36))
    via(cell, 2, x, y, below=None, above=None)
    box(cell, "m3", min(x - 0.1, x + outward * 0.15), y - 0.29, max(x + 0.1, x + outward * 0.15), y + 0.29)
    via(cell, 3, x + outward * 0.05, y, below=None, above=(0.145, 0.1))


def strip(cell, x0, y, w, pattern, l=0.13):
    """Devices on one diffusion from x0 rightwards, drawn without the kit cells.

    In the pattern 'c' is a column of contacts with its Metal1 and 'g' a gate; two gates side by
    side share a bare node. Returns the centre of each item.
    """
    x = x0
    centres = []
    previous = None
    count = max(1, int((w - 0.3) // 0.34) + 1)
    span = count * 0.16 + (count - 1) * 0.18
    for item in pattern:
        if item == "c":
            left = x + (0.07 if previous is None else 0.11)
            for k in range(count):
                cont(cell, left + 0.08, y + (w - span) / 2 + 0.08 + k * 0.34)
            box(cell, "m1", left, y + (w - span) / 2 - 0.05, left + 0.16, y + (w + span) / 2 + 0.05)
            x = left + 0.16
        else:
            left = x + (0.11 if previous == "c" else 0.18)
            box(cell, "poly", left, y - 0.18, left + l, y + w + 0.18)
            x = left + l
        centres.append(x - (0.08 if item == "c" else l / 2))
        previous = item
    box(cell, "activ", x0, y, x + 0.07, y + w)
    return centres


def stack(cell, x, y, levels, m1=(0.105, 0.145)):
    """Vias from Metal1 at (x, y) up through the given levels, each with its landing pad."""
    pads = {1: m1, 2: (0.1, 0.36), 3: (0.1, 0.145), 4: (0.1, 0.145)}
    for level in levels:
        via(cell, level, x, y, below=pads[level], above=pads[level + 1])


def pair(cell, kind, w, l, y):
    """Two devices mirrored about the centre line, sharing the contact on it."""
    length = variant(kind, w, l).dbbox_per_layer(layer["activ"]).width()
    mos(cell, kind, w, l, 0.15 - length, y)
    mos(cell, kind, w, l, -0.15, y, flip=True)


def cross_couple(cell, upper, gate, outer):
    """The gap between an NMOS pair above and a PMOS pair below: each gate to the far drain."""
    lower_edge = upper - 0.18
    y1 = lower_edge - 0.08
    y2 = y1 - 0.48
    for side in (-1, 1):
        box(cell, "poly", side * gate[0], y2 - 0.15, side * gate[1], upper + 0.05)
    inner = gate[0] - 0.19
    poly_contact(cell, inner + 0.15, y1, metal=(0.08, 0.08))
    box(cell, "m1", -outer[1], y1 - 0.08, inner + 0.28, y1 + 0.08)
    poly_contact(cell, -inner - 0.15, y2, metal=(0.08, 0.08))
    box(cell, "m1", -inner - 0.28, y2 - 0.08, outer[1], y2 + 0.08)


def sen_stack(cell, y, m1=(0.215, 0.105), m2=(0.1, 0.36)):
    """A poly contact on the centre line up to the SAE line on Metal3."""
    poly_contact(cell, 0, y, metal=m1)
    via(cell, 1, 0, y, below=None, above=m2)
    via(cell, 2, 0, y, below=None, above=(0.1, 0.145))


def block(parent, name, draw, dy):
    """A block of the periphery drawn in its own cell and placed dy below its own frame."""
    cell = ly.create_cell(name)
    bottom = draw(cell)
    parent.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, dy)))
    offsets[cell.cell_index()] = dy
    return None if bottom is None else bottom + dy


offsets = {}


def column(sense_amp=None):
    """The column without labels, the unit that the tile repeats."""
    core = ly.create_cell("sram_column_core")
    core.insert(pya.DCellInstArray(array().cell_index(), pya.DTrans()))

    # periphery below the array, from y = 0 down
    periphery = ly.create_cell("sram_periphery")
    block(periphery, "sram_column_precharge", precharge, 0)
    bottom = block(periphery, "sram_column_write", write_driver, -0.1)
    if sense_amp:
        bottom = block(periphery, "sram_column_sense", sense_amp, bottom)
    else:
        bottom -= 0.3

    # bitlines, shields, straps and tracks down the periphery
    end = min(y + offsets[cell.cell_index()] for cell, y in bitline_ends)
    for side in (-1, 1):
        box(periphery, "m2", side * (BITLINE_X - 0.1), end, side * (BITLINE_X + 0.1), 0)
        box(periphery, "m2", side * 0.50, -0.2, side * (BITLINE_X + 0.1), 0)
        box(periphery, "m2", side * (SHIELD_X - 0.1), bottom, side * (SHIELD_X + 0.1), 0)
    for net, x in STRAP_X.items():
        box(periphery, "m4", x - PERIPHERY_STRAP, bottom, x + PERIPHERY_STRAP, 0)
    for net, (cell, y) in track_tops.items():
        box(periphery, "m4", TRACK_X[net] - 0.1, bottom, TRACK_X[net] + 0.1, y + offsets[cell.cell_index()])

    # Q to the bottom edge on Metal2
    for net, (cell, y) in pin_tops.items():
        x = PIN_X[net]
        box(periphery, "m2", x - 0.1, bottom, x + 0.1, y + offsets[cell.cell_index()] + 0.145)
    core.insert(pya.DCellInstArray(periphery.cell_index(), pya.DTrans()))
    return core, bottom


def bottom_pins(bottom):
    """Each bottom-edge port with its metal and place."""
    pins = {net: ("m4", x, bottom + 0.1) for net, x in TRACK_X.items()}
    pins.update({net: ("m4", x, bottom + 0.1) for net, x in STRAP_X.items()})
    pins.update({net: ("m2", x, bottom + 0.1) for net, x in PIN_X.items()})
    for net, (metal, x) in bottom_lines.items():
        pins[net] = (metal, x, bottom + 0.1)
    return pins


def labelled_column(core, bottom):
    top = ly.create_cell("sram_column")
    top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    for net, (metal, x, y) in bottom_pins(bottom).items():
        label(top, metal, net, x, y)
    for row in range(ROWS):
        label(top, "m3", f"WL{row}", -HALF + 0.2, wordline_y(row))
    return top


def tile(core, bottom, count=3):
    """Columns abutted side by side, the wordlines and control lines joined at their edges."""
    top = ly.create_cell("sram_column_tile")
    for index in range(count):
        top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(index * PITCH, 0)))
    for net, (metal, x, y) in bottom_pins(bottom).items():
        if net in ("D", "Q"):
            for index in range(count):
                label(top, metal, f"{net}{index}", x + index * PITCH, y)
        else:
            label(top, metal, net, x + PITCH, y)
    for row in range(ROWS):
        label(top, "m3", f"WL{row}", -HALF + 0.2, wordline_y(row))
    return top


def write(cell, path):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path, options)


def snapshot(cell, path):
    """Front-end layers up to Metal2, the column cut into three strips side by side."""
    view = pya.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    shown = {LAYERS[name] for name in ("nwell", "activ", "poly", "cont", "m1", "via1", "m2")}
    node = view.begin_layers()
    while not node.at_end():
        node.current().visible = (node.current().source_layer, node.current().source_datatype) in shown
        node.next()

    frame = cell.dbbox()
    strip = frame.height() / 3
    scale = 32
    width, height, gap = int(frame.width() * scale), int(strip * scale), 12
    picture = pya.PixelBuffer(3 * width + 2 * gap, height)
    picture.fill(0xffffffff)
    for index in range(3):
        top_edge = frame.top - index * strip
        pixels = view.get_pixels_with_options(width, height, 0, 1, 0,
                                              pya.DBox(frame.left, top_edge - strip, frame.right, top_edge))
        for x in range(width):
            for y in range(height):
                picture.set_pixel(index * (width + gap) + x, y, pixels.pixel(x, y))
    picture.write_png(path)


if __name__ == "__main__":
    core, bottom = column(sense_amp)
    write(labelled_column(core, bottom), GDS)
    write(tile(core, bottom), TILE_GDS)
    snapshot(ly.cell("sram_column"), PNG)
