import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# PITCH (um)
# Rows and columns are mirrored, so every shape that crosses a cell edge is
# symmetric about it and meets its mirror image exactly.
HEIGHT = 1.85
WIDTH = 8.01

# X PLACES OF THE Q HALF (um)
# The qb half is the q half turned by 180 degrees about the cell centre.
X_STRIP = 0.56  # access device and N2 in one active strip
X_N1 = 1.91
X_TAP = 1.235  # substrate tie, between N2 and N1
X_WL = 1.0  # wordline contact
X_P2 = 2.83
X_P1B = 3.70
X_P1 = WIDTH - X_P1B
X_PAD = X_P1B - 0.295  # gate contact of the qb stacks, fed by q


def rotated(box):
    left, bottom, right, top = box
    return (WIDTH - right, HEIGHT - top, WIDTH - left, HEIGHT - bottom)


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, both=True):
        index = self.layout.layer(*layer)
        for shape in [(left, bottom, right, top)] + ([rotated((left, bottom, right, top))] if both else []):
            self.cell.shapes(index).insert(db.DBox(*shape))

    def square(self, layer, x, y, half, both=True):
        self.box(layer, x - half, y - half, x + half, y + half, both)

    def contact(self, x, y, both=True):
        self.square(CONT, x, y, 0.08, both)

    def via1(self, x, y, both=True):
        self.square(VIA1, x, y, 0.095, both)

    def via2(self, x, y, both=True):
        self.square(VIA2, x, y, 0.095, both)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pin(self, metal, pin, text_layer, name, box):
        self.box(pin, *box, both=False)
        left, bottom, right, top = box
        self.label(text_layer, name, (left + right) / 2, (bottom + top) / 2)


def draw(layout):
    bit = Cell(layout, "bitcell")
    h = HEIGHT

    # ACCESS DEVICE AND N2
    # One strip from the bitline contact, shared with the row below, through
    # the wordline gate, the q diffusion, the two N2 fingers and the upper q end.
    # Heads of 0.3 um carry the contacts and sit 0.07 um from the 0.2 um neck's gate.
    xs = X_STRIP
    bit.box(ACTIV, xs - 0.15, -0.15, xs + 0.15, 0.15)
    bit.box(ACTIV, xs - 0.10, 0.15, xs + 0.10, 0.42)
    bit.box(ACTIV, xs - 0.15, 0.42, xs + 0.15, 1.74)
    bit.contact(xs, 0.0)
    bit.contact(xs, 0.57)
    bit.contact(xs, 1.08)
    bit.contact(xs, 1.59)

    # N1
    # Its VSS ends are shared with the rows above and below.
    bit.box(ACTIV, X_N1 - 0.15, -0.15, X_N1 + 0.15, h + 0.15)
    bit.contact(X_N1, 0.0)
    bit.contact(X_N1, 1.08)
    bit.contact(X_N1, h)

    # SUBSTRATE TIE
    bit.box(ACTIV, X_TAP - 0.15, h - 0.23, X_TAP + 0.15, h + 0.23)
    bit.box(PSD, X_TAP - 0.25, h - 0.26, X_TAP + 0.25, h + 0.26)
    bit.contact(X_TAP, h)

    # P2, P1B AND P1
    # Each PMOS is a 0.15 um neck between two heads. P1 takes VDD at the top
    # edge, P1B at the bottom edge, and each has a well tie beside it.
    bit.box(ACTIV, X_P2 - 0.15, 0.22, X_P2 + 0.15, 0.52)
    bit.box(ACTIV, X_P2 - 0.075, 0.52, X_P2 + 0.075, 0.96)
    bit.box(ACTIV, X_P2 - 0.15, 0.96, X_P2 + 0.15, 1.26)
    bit.contact(X_P2, 0.37)
    bit.contact(X_P2, 1.11)
    bit.box(ACTIV, X_P1 - 0.15, 0.96, X_P1 + 0.15, 1.26)
    bit.box(ACTIV, X_P1 - 0.075, 1.26, X_P1 + 0.075, h - 0.15)
    bit.box(ACTIV, X_P1 - 0.15, h - 0.15, X_P1 + 0.15, h + 0.15)
    bit.contact(X_P1, 1.11)
    bit.contact(X_P1, h)
    bit.box(ACTIV, X_P1 - 0.205, -0.15, X_P1 + 0.205, 0.15)
    bit.contact(X_P1, 0.0)

    # WELL AND P IMPLANT
    # The implant is notched at the well ties, deep enough that the hole two
    # mirrored notches leave in the array meets the least enclosed area.
    well_left = X_N1 + 0.15 + 0.31
    bit.box(NWELL, well_left, -0.46, WIDTH - well_left, h + 0.46, both=False)
    implant_left = X_P2 - 0.075 - 0.30
    notch_left = X_P1 - 0.235
    notch_right = X_P1 + 0.235
    notch_top = 0.5
    bit.box(PSD, implant_left, notch_top, WIDTH - implant_left, h - notch_top, both=False)
    bit.box(PSD, implant_left, -0.33, notch_left, notch_top)
    bit.box(PSD, notch_right, -0.33, WIDTH - implant_left, notch_top)

    # WORDLINE GATE
    bit.box(GATPOLY, xs - 0.28, 0.22, X_WL - 0.15, 0.35)
    bit.box(GATPOLY, X_WL - 0.15, 0.09, X_WL + 0.15, 0.39)
    bit.contact(X_WL, 0.24)

    # GATES OF THE Q STACKS, DRIVEN BY QB
    # Both N fingers, the P2 gate and the P1 gate meet on a bar in the well
    # gap. The P1 gate passes above P2's xp head and ends on a contact beside P2B.
    bar_left = X_N1 + 0.15 + 0.14
    bit.box(GATPOLY, xs - 0.33, 0.76, bar_left, 0.89)
    bit.box(GATPOLY, xs - 0.33, 1.27, bar_left, 1.40)
    bit.box(GATPOLY, bar_left, 0.59, bar_left + 0.35, 1.63)
    bit.box(GATPOLY, bar_left, 0.59, X_P2 + 0.255, 0.89)
    bit.box(GATPOLY, bar_left, 1.33, WIDTH - X_PAD + 0.15, 1.63)
    bit.contact(WIDTH - X_PAD, 1.48)

    # METAL1
    # q wraps round the left of its strip, since xn leaves to the right.
    bit.box(METAL1, 0.09, 0.49, 0.25, 1.67)
    bit.box(METAL1, 0.09, 0.49, xs + 0.13, 0.73)
    bit.box(METAL1, 0.09, 1.51, xs + 0.13, 1.67)
    bit.box(METAL1, 0.09, 0.57, X_P2 + 0.08, 0.73)
    bit.box(METAL1, X_P2 - 0.13, 0.29, X_P2 + 0.08, 0.73)
    bit.box(METAL1, X_P2 - 0.13, 0.29, X_PAD + 0.13, 0.45)
    bit.box(METAL1, xs - 0.13, 1.00, X_N1 + 0.13, 1.16)  # xn
    bit.box(METAL1, X_P2 - 0.13, 1.03, X_P1 + 0.13, 1.19)  # xp
    bit.box(METAL1, xs - 0.105, -0.215, xs + 0.105, 0.215)  # bitline
    bit.box(METAL1, X_N1 - 0.105, -0.215, X_N1 + 0.105, 0.215)  # VSS
    bit.box(METAL1, X_N1 - 0.105, h - 0.215, X_N1 + 0.105, h + 0.215)
    bit.box(METAL1, X_TAP - 0.13, h - 0.08, X_N1 + 0.105, h + 0.08)
    bit.box(METAL1, X_WL - 0.15, 0.09, X_WL + 0.15, 0.39)  # wordline
    bit.box(METAL1, X_P1B - 0.13, -0.105, X_P1 + 0.13, 0.105)  # VDD

    # VIAS AND UPPER METAL
    # Bitlines and supplies run down the column on Metal2, the wordline and
    # the supply rails along the row on Metal3.
    bit.via1(xs, 0.0)
    bit.box(METAL2, xs - 0.10, -0.145, xs + 0.10, h + 0.145)
    bit.via1(X_N1, 0.0)
    bit.via1(X_N1, h)
    bit.box(METAL2, X_N1 - 0.10, -0.145, X_N1 + 0.10, h + 0.145)
    bit.via2(X_N1, 0.0, both=False)
    bit.via2(WIDTH - X_N1, 0.0, both=False)
    bit.via1(X_WL, 0.255)
    bit.box(METAL2, X_WL - 0.10, 0.11, X_WL + 0.10, 1.07)
    bit.via2(X_WL, 0.925)
    centre = WIDTH / 2
    bit.via1(centre, 0.0)
    bit.box(METAL2, centre - 0.10, -0.145, centre + 0.10, h + 0.145, both=False)
    bit.via2(centre, h, both=False)
    bit.box(METAL3, 0.0, 0.825, WIDTH, 1.025, both=False)
    bit.box(METAL3, 0.0, -0.10, WIDTH, 0.10, both=False)
    bit.box(METAL3, 0.0, h - 0.10, WIDTH, h + 0.10, both=False)

    # PORTS
    bit.pin(METAL2, METAL2_PIN, METAL2_TEXT, "BL", (xs - 0.10, 0.4, xs + 0.10, 0.8))
    bit.pin(METAL2, METAL2_PIN, METAL2_TEXT, "BLB", rotated((xs - 0.10, 0.4, xs + 0.10, 0.8)))
    bit.pin(METAL3, METAL3_PIN, METAL3_TEXT, "WL", (2.0, 0.825, 2.4, 1.025))
    bit.pin(METAL3, METAL3_PIN, METAL3_TEXT, "VDD", (2.0, h - 0.10, 2.4, h + 0.10))
    bit.pin(METAL3, METAL3_PIN, METAL3_TEXT, "VSS", (2.0, -0.10, 2.4, 0.10))

    # INNER NODES
    # Labelled in the top cell, where the benches and a layout fault's probes reach them.
    bit.label(METAL1_TEXT, "q", 0.17, 1.08)
    bit.label(METAL1_TEXT, "qb", WIDTH - 0.17, h - 1.08)
    bit.label(METAL1_TEXT, "xn", 1.3, 1.08)
    bit.label(METAL1_TEXT, "xnb", WIDTH - 1.3, h - 1.08)
    bit.label(METAL1_TEXT, "xp", 3.3, 1.11)
    bit.label(METAL1_TEXT, "xpb", WIDTH - 3.3, h - 1.11)

    bit.box(BOUNDARY, 0.0, 0.0, WIDTH, h, both=False)
    return bit.cell


def write(path, draw_top):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_top(layout)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bitcell.gds", draw)
