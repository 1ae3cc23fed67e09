import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sram_column.gds")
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
CELL_H = 3.065
ROWS = 16

# The periphery's M3 lines are kept 0.38 um wide, under the 0.39 um from which the wide-line
# spacing of 0.24 um applies.
LINE = 0.19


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

    # pass gates, turned so the wordline gate is horizontal and the bitline contact sits on the boundary
    for side in (-1, 1):
        mos(cell, "nmos", 0.3, 0.14, -1.175 if side < 0 else 0.875, -0.15, turn=1, flip=side > 0)

    # pull-downs share the VSS contact on the centre line, pull-ups the VDD contact
    mos(cell, "nmos", 0.84, 0.13, -0.66, 0.68)
    mos(cell, "nmos", 0.84, 0.13, -0.15, 0.68, flip=True)
    mos(cell, "pmos", 0.15, 0.25, -0.84, 2.36)
    mos(cell, "pmos", 0.15, 0.25, -0.15, 2.36, flip=True)
    box(cell, "nwell", -1.40, 1.94, 1.40, h + 0.39)
    box(cell, "psd", -HALF, 2.135, HALF, 2.885)

    for side in (-1, 1):
        def x(value):
            return side * value

        # inverter gate
        box(cell, "poly", x(0.19), 1.595, x(0.32), 2.29)
        box(cell, "poly", x(0.19), 2.13, x(0.47), 2.29)

        # bitline
        box(cell, "m1", x(0.875), -0.145, x(1.19), 0.145)
        via(cell, 1, x(1.025), 0, below=None, above=None)
        box(cell, "m2", x(0.925), -0.145, x(1.125), h)

        # The wordline contact sits low on the pass gate's end cap and 0.18 um from its drain strip,
        # so that its poly clears the pull-down gate.
        poly_contact(cell, x(0.615), 0.24, metal=(0.08, 0.13))

        # storage node
        box(cell, "m1", x(0.875), 0.44, x(1.035), 2.64)
        box(cell, "m1", x(0.43), 0.955, x(1.02), 1.115)
        box(cell, "m1", x(0.61), 2.38, x(1.035), 2.64)

    # wordline
    box(cell, "m1", -0.695, 0.285, 0.695, 0.445)

    # cross-coupling
    poly_contact(cell, 0.14, 1.78)
    box(cell, "m1", -1.02, 1.70, 0.27, 1.86)
    poly_contact(cell, -0.34, 2.12)
    box(cell, "m1", -0.47, 2.04, 1.02, 2.20)

    # substrate tie and VSS
    box(cell, "activ", -0.25, -0.15, 0.25, 0.15)
    box(cell, "psd", -0.35, -0.18, 0.35, 0.18)
    cont(cell, 0, 0)
    box(cell, "m1", -0.25, -0.105, 0.25, 0.105)
    via(cell, 1, 0, 0, below=None, above=None)
    via(cell, 2, 0, 0, below=None, above=None)
    box(cell, "m2", -0.1, -0.145, 0.1, 1.275)
    box(cell, "m1", -0.105, 0.985, 0.105, 1.275)
    via(cell, 1, 0, 1.13, below=None, above=None)

    # well tie and VDD
    box(cell, "activ", -0.25, h - 0.15, 0.25, h + 0.15)
    cont(cell, 0, h)
    box(cell, "m1", -0.25, h - 0.105, 0.25, h + 0.105)
    box(cell, "m1", -0.08, 2.38, 0.08, h)
    via(cell, 1, 0, h, below=None, above=None)
    box(cell, "m2", -0.19, h - 0.19, 0.19, h + 0.19)
    via(cell, 2, 0, h, below=None, above=None)

    # supply rails
    box(cell, "m3", -HALF, -0.2, HALF, 0.2)
    box(cell, "m3", -HALF, h - 0.2, HALF, h + 0.2)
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
    box(cell, "m4", -0.75, -0.25, -0.35, height + 0.25)
    box(cell, "m4", 0.35, -0.25, 0.75, height + 0.25)
    for boundary in range(ROWS + 1):
        via(cell, 3, -0.55 if boundary % 2 else 0.55, boundary * CELL_H, below=None, above=None)
    return cell


def bitline_via(cell, y, pad=(0.145, 0.105)):
    for side in (-1, 1):
        via(cell, 1, side * 1.025, y, below=pad, above=None)


def supply_via(cell, x, y, rail):
    """M1 up to an M3 rail and the M4 strap above it, for a supply contact at (x, y)."""
    via(cell, 1, x, y, below=(0.145, 0.105), above=(0.19, 0.19))
    via(cell, 2, x, y, below=None, above=None)
    box(cell, "m3", -HALF, y - LINE, HALF, y + LINE)
    via(cell, 3, -0.55 if rail == "VSS" else 0.55, y, below=None, above=None)


def tie_row(cell, y, rail):
    """A tie across the column under an M1 rail, taken up to the M3 rail and the strap."""
    box(cell, "activ", -1.1, y - 0.15, 1.1, y + 0.15)
    if rail == "VSS":
        box(cell, "psd", -HALF, y - 0.18, HALF, y + 0.18)
    for step in range(-2, 3):
        cont(cell, step * 0.45, y)
    box(cell, "m1", -1.17, y - 0.105, 1.17, y + 0.105)
    supply_via(cell, 0, y, rail)


def precharge(cell):
    """Two PMOS sharing the VDD contact below the array's bottom well tie, the equaliser under them."""
    mos(cell, "pmos", 0.6, 0.13, -0.66, -1.08)
    mos(cell, "pmos", 0.6, 0.13, -0.15, -1.08, flip=True)
    box(cell, "m1", -0.08, -0.48, 0.08, -0.105)
    for side in (-1, 1):
        box(cell, "m1", side * 1.17, -0.86, side * 0.43, -0.70)
    bitline_via(cell, -0.78)

    # PCH_B: both gates and the equaliser's joined by a poly bar, contacted on both sides so that
    # BL and BLB see the same coupling to it
    box(cell, "poly", -0.55, -1.47, 0.55, -1.25)
    mos(cell, "pmos", 0.3, 0.13, -0.405, -1.94)
    for side in (-1, 1):
        poly_contact(cell, side * 0.65, -1.35)
        box(cell, "m1", side * 0.86, -1.485, side * 0.45, -1.26)
        via(cell, 1, side * 0.595, -1.37, below=None, above=(0.1, 0.36))
        via(cell, 2, side * 0.595, -1.37, below=None, above=None)
    box(cell, "m3", -HALF, -1.37 - LINE, HALF, -1.37 + LINE)
    for side in (-1, 1):
        box(cell, "m1", side * 1.17, -1.87, side * 0.175, -1.71)
    bitline_via(cell, -1.79)


def write_driver(cell):
    """Keepers and the data inverter in the precharge well, then the NMOS stacks in one strip."""
    mos(cell, "pmos", 0.15, 0.13, -0.72, -2.92)
    mos(cell, "pmos", 0.15, 0.13, -0.15, -2.92, flip=True)

    # keeper gates, crossed
    poly_contact(cell, -0.36, -2.38)
    box(cell, "m1", -0.49, -2.46, 1.17, -2.30)
    poly_contact(cell, 0.36, -3.16)
    box(cell, "m1", -1.17, -3.24, 0.49, -3.08)
    box(cell, "m1", -0.65, -3.08, -0.49, -2.90)
    box(cell, "m1", 0.49, -2.64, 0.65, -2.46)
    via(cell, 1, 1.025, -2.38, above=None)
    via(cell, 1, -1.025, -3.16, above=None)

    # VDD spine to the array's bottom well tie
    box(cell, "m1", -0.175, -2.90, 0.175, -2.64)
    via(cell, 1, 0, -2.77, below=None, above=None)
    mos(cell, "pmos", 0.3, 0.13, -0.15, -4.00)
    box(cell, "m1", -0.16, -4.00, 0.16, -3.70)
    via(cell, 1, 0, -3.85, below=None, above=None)
    box(cell, "m2", -0.1, -3.995, 0.1, 0)
    box(cell, "nwell", -1.40, -4.31, 1.40, 0)
    box(cell, "psd", -0.9, -4.30, 0.9, -0.18)

    # data inverter NMOS on the D gate line
    mos(cell, "nmos", 0.15, 0.13, -0.18, -4.92)
    box(cell, "poly", 0.19, -4.53, 0.32, -4.16)

    # DB to the strip
    strip = -6.62
    box(cell, "m1", 0.43, -4.90, 0.62, -3.70)
    box(cell, "m1", -0.48, -4.36, 0.62, -4.20)
    box(cell, "m1", -0.48, -5.27, -0.32, -4.20)
    poly_contact(cell, -0.40, -5.14, metal=(0.08, 0.08))
    poly_contact(cell, 0.40, -5.16)
    box(cell, "m1", 0.27, -5.43, 0.53, -5.08)
    box(cell, "poly", -0.32, strip + 1.15, -0.19, -4.99)
    box(cell, "poly", 0.19, strip + 1.15, 0.32, -5.00)

    # BL, WEN, NL, DB, VSS, D, NR, WEN, BLB
    for x, flip in ((-1.17, False), (-0.66, False), (-0.15, True), (0.36, True)):
        mos(cell, "nmos", 1.0, 0.13, x, strip, flip=flip)
    box(cell, "m1", -0.11, strip + 1.0, 0.08, -4.64)
    bitline_via(cell, strip + 0.5)

    # WEN
    for side in (-1, 1):
        box(cell, "poly", side * 0.70, strip - 0.49, side * 0.83, strip - 0.10)
    box(cell, "poly", -0.83, strip - 0.49, 0.83, strip - 0.36)
    for side in (-1, 1):
        poly_contact(cell, side * 0.55, strip - 0.62, metal=(0.15, 0.15))
        via(cell, 1, side * 0.55, strip - 0.62, below=None, above=(0.1, 0.36))
        via(cell, 2, side * 0.55, strip - 0.62, below=None, above=None)
    box(cell, "m3", -HALF, strip - 0.62 - LINE, HALF, strip - 0.62 + LINE)

    # VSS spine to the tie row
    box(cell, "m1", -0.105, strip + 0.35, 0.105, strip + 0.65)
    via(cell, 1, 0, strip + 0.5, below=None, above=None)
    box(cell, "m2", -0.1, strip - 1.25, 0.1, strip + 0.65)
    tie_row(cell, strip - 1.25, "VSS")


def pair(cell, kind, w, l, y):
    """Two devices mirrored about the centre line, sharing the contact on it."""
    length = variant(kind, w, l).dbbox_per_layer(layer["activ"]).width()
    mos(cell, kind, w, l, 0.15 - length, y)
    mos(cell, kind, w, l, -0.15, y, flip=True)


def sae_contact(cell, x, y):
    """Poly to M1, then up to the M3 SAE line and the M4 spine on the centre line."""
    poly_contact(cell, x, y)
    box(cell, "m1", x - 0.2, y - 0.12, x + 0.2, y + 0.12)
    via(cell, 1, x, y, below=None, above=(0.19, 0.19))
    via(cell, 2, x, y, below=None, above=None)
    box(cell, "m3", -HALF, y - LINE, HALF, y + LINE)
    via(cell, 3, 0, y, below=None, above=None)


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


def sense_amp(cell):
    """Tail, latch, isolation and buffers, then the output latch, its keepers and the Q driver."""
    # tail
    sae_contact(cell, 0, -8.50)
    box(cell, "poly", -0.32, -8.65, 0.32, -8.49)
    mos(cell, "nmos", 2.0, 0.13, -0.66, -9.80, ng=2)
    for side in (-1, 1):
        box(cell, "m1", side * 0.43, -8.80, side * 0.59, -7.975)

    # latch, SN left and SNB right
    pair(cell, "nmos", 1.2, 0.26, -11.54)
    box(cell, "m1", -0.08, -10.34, 0.08, -9.80)
    pair(cell, "pmos", 0.6, 0.26, -13.14)
    cross_couple(cell, -11.54, (0.19, 0.45), (0.56, 0.72))
    box(cell, "nwell", -1.40, -15.86, 1.40, -11.96)

    # well tie
    box(cell, "activ", -0.35, -13.77, 0.35, -13.47)
    for x in (-0.2, 0.2):
        cont(cell, x, -13.62)
    box(cell, "m1", -0.38, -13.725, 0.38, -13.515)
    box(cell, "m1", -0.08, -13.515, 0.08, -13.14)
    supply_via(cell, 0, -13.62, "VDD")

    # isolation
    mos(cell, "pmos", 0.6, 0.13, -1.17, -14.70)
    mos(cell, "pmos", 0.6, 0.13, 0.36, -14.70, flip=True)
    bitline_via(cell, -14.40, pad=(0.105, 0.145))
    for side in (-1, 1):
        box(cell, "m1", side * 0.72, -14.545, side * 0.56, -10.34)
        poly_contact(cell, side * 0.765, -14.96, metal=(0.08, 0.08))
    box(cell, "m1", -1.065, -15.04, 1.065, -14.88)
    for side in (-1, 1):
        box(cell, "m1", side * 1.065, -15.09, side * 0.775, -14.88)
        via(cell, 1, side * 0.92, -14.985, below=None, above=None)
        box(cell, "m2", side * 1.02, -15.48, side * 0.82, -14.76)
        via(cell, 2, side * 0.92, -14.985, below=None, above=None)
    box(cell, "m3", -HALF, -14.985 - LINE, HALF, -14.985 + LINE)
    via(cell, 3, 0, -14.985, below=None, above=None)

    # sense node buffers
    pair(cell, "pmos", 0.15, 0.13, -15.55)
    pair(cell, "nmos", 0.5, 0.13, -16.67)
    for side in (-1, 1):
        def x(value):
            return side * value
        box(cell, "poly", x(0.35), -16.01, x(0.19), -15.64)
        poly_contact(cell, x(0.27), -15.85, metal=(0.08, 0.08))
        box(cell, "m1", x(0.45), -15.99, x(0.10), -15.71)
        via(cell, 1, x(0.51), -14.40, below=(0.105, 0.145), above=None)
        box(cell, "m2", x(0.61), -15.95, x(0.41), -14.255)
        box(cell, "m2", x(0.61), -15.95, x(0.125), -15.75)
        via(cell, 1, x(0.27), -15.85, below=None, above=None)

        # buffer output
        box(cell, "m1", x(0.79), -16.45, x(0.63), -15.27)
        box(cell, "m1", x(0.79), -16.45, x(0.43), -16.17)

    # buffer VDD spine
    box(cell, "m1", -0.175, -15.53, 0.175, -15.27)
    via(cell, 1, 0, -15.39, below=None, above=None)
    box(cell, "m2", -0.1, -15.535, 0.1, -13.62)
    box(cell, "psd", -HALF, -15.775, HALF, -13.80)

    # substrate tie
    box(cell, "activ", -0.33, -17.3, 0.33, -17)
    box(cell, "psd", -0.36, -17.33, 0.36, -16.97)
    cont(cell, 0, -17.15)
    box(cell, "m1", -0.2, -17.255, 0.2, -17.045)
    box(cell, "m1", -0.08, -17.63, 0.08, -16.67)
    supply_via(cell, 0, -17.15, "VSS")

    # output latch strip: O, SNI, NRO, SAE, VSS, SAE, NSO, SNBI, OB
    for x, flip in ((-1.17, False), (-0.66, False), (-0.15, True), (0.36, True)):
        mos(cell, "nmos", 0.6, 0.13, x, -18.23, flip=flip)
    for side in (-1, 1):
        def x(value):
            return side * value
        poly_contact(cell, x(0.765), -17.37, metal=(0.08, 0.08))
        box(cell, "m1", x(0.59), -17.45, x(0.43), -16.17)
        box(cell, "m1", x(0.895), -17.45, x(0.43), -17.29)
    box(cell, "poly", -0.32, -18.54, 0.32, -18.4)
    sae_contact(cell, 0, -18.67)

    # output keepers
    pair(cell, "nmos", 0.15, 0.39, -19.45)
    box(cell, "m1", -0.175, -19.43, 0.175, -19.17)
    supply_via(cell, 0, -19.3, "VSS")
    pair(cell, "pmos", 0.15, 0.39, -20.73)
    box(cell, "psd", -HALF, -20.955, HALF, -20.205)
    cross_couple(cell, -19.45, (0.22, 0.61), (0.75, 0.91))
    for side in (-1, 1):
        box(cell, "m1", side * 0.91, -20.71, side * 0.75, -18.39)
        box(cell, "m1", side * 1.10, -18.55, side * 0.75, -18.39)
        box(cell, "m1", side * 1.10, -18.55, side * 0.94, -18.23)
    box(cell, "nwell", -1.40, -22.53, 1.40, -19.93)

    # well tie
    box(cell, "activ", -0.35, -21.29, 0.35, -20.99)
    for x in (-0.2, 0.2):
        cont(cell, x, -21.14)
    box(cell, "m1", -0.38, -21.25, 0.38, -21.03)
    box(cell, "m1", -0.08, -21.62, 0.08, -20.71)
    supply_via(cell, 0, -21.14, "VDD")

    # Q driver
    pair(cell, "pmos", 0.6, 0.13, -22.22)
    pair(cell, "nmos", 0.3, 0.13, -23.14)
    for side in (-1, 1):
        box(cell, "poly", side * 0.19, -22.86, side * 0.32, -22.2)
        box(cell, "m1", side * 0.59, -22.84, side * 0.43, -22.22)
    box(cell, "m1", -0.59, -22.61, 0.59, -22.45)
    box(cell, "poly", -0.32, -23.47, 0.55, -23.32)
    poly_contact(cell, 0.55, -23.5, metal=(0.08, 0.08))
    box(cell, "m1", 0.42, -23.58, 0.95, -23.42)
    box(cell, "m1", 0.79, -23.58, 0.95, -20.45)
    box(cell, "m1", -0.08, -23.87, 0.08, -23.14)
    tie_row(cell, -23.87, "VSS")


def snapshot(path):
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

    frame = ly.top_cell().dbbox()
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


def wordline_y(row):
    base = (ROWS - 1 - row) * CELL_H
    return base + CELL_H - 0.365 if row % 2 else base + 0.365


def column():
    top = ly.create_cell("sram_column")
    top.insert(pya.DCellInstArray(array().cell_index(), pya.DTrans()))

    # periphery below the array, from y = 0 down
    periphery = ly.create_cell("sram_periphery")
    precharge(periphery)
    write_driver(periphery)
    sense_amp(periphery)
    for side in (-1, 1):
        box(periphery, "m2", side * 0.925, -14.55, side * 1.125, 0)
    box(periphery, "m4", -0.1, -18.815, 0.1, -8.355)
    box(periphery, "m4", -0.75, -24.2, -0.35, 0)
    box(periphery, "m4", 0.35, -24.2, 0.75, 0)
    top.insert(pya.DCellInstArray(periphery.cell_index(), pya.DTrans()))

    # ports
    pins = [("PCH_B", "m3", 0, -1.37), ("WEN", "m3", 0, -7.24), ("D", "m1", 0.40, -5.16),
            ("SAE", "m3", 0, -8.50), ("Q", "m1", 0, -22.53), ("VDD", "m4", 0.55, -1.0),
            ("VSS", "m4", -0.55, -1.0)]
    pins += [(f"WL{row}", "m1", 0, wordline_y(row)) for row in range(ROWS)]
    for name, metal, x, y in pins:
        label(top, metal, name, x, y)


column()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)
snapshot(PNG)
