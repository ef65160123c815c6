import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bitcell import (  # noqa: E402
    ACTIV, CONT, GATPOLY, HEIGHT, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2,
)

VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)

# STRIP (um)
# One strip holds the gate of the group on its left and, mirrored about its
# centre line, the gate of the group on its right. The gate is drawn from the
# group's edge (x = 0) to past the centre. Shapes that cross the centre are
# symmetric about it, so the mirrored gate draws them again in place.
STRIP = 4.56
CENTRE = STRIP / 2

# X PLACES
X_GSB = 0.215  # group select line on Metal2 and its gate contact
X_N = 0.63  # pull-down column and the VSS line on Metal2
X_GWLB = 1.00  # contact of the GWLB gate
X_GWLB_VIA = 1.12  # via stack to the GWLB line
X_P = 1.70  # pull-up column and the via stack to the local wordline

# Y PLACES IN AN EVEN ROW
# VSS runs along y = 0 and VDD along y = HEIGHT, as in the cell's rows.
Y_GSB = 0.445  # lower edge of the GSB gate of both the pull-up and a pull-down
Y_GWLB = 1.015  # lower edge of the GWLB gate
Y_LWL = 0.795  # drain contacts
Y_SOURCE = 0.255  # pull-up source on GWL
Y_LWL_VIA = 0.925  # on the cell's wordline track
Y_GWL = 0.60  # global wordline on Metal4
Y_GWLB_CONT = 1.165
Y_GWLB_VIA1 = 1.23
Y_GWLB_LINE = 1.385  # GWLB on Metal4, between the local wordline and the VDD rail

GATE = 0.13
LINE = 0.20  # Metal4 global lines


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.08)

    def via(self, layer, x, y):
        self.square(layer, x, y, 0.095)


def draw(layout):
    gate = layout.create_cell("wl_gate")
    s = Shapes(layout, gate)
    h = HEIGHT

    # PULL-DOWNS
    # One column from the VSS head on the row's VSS edge, through the GSB gate,
    # the LWL drain and the GWLB gate, to the VSS head on the VDD edge. Both
    # heads are shared with the mirrored rows, so the column runs the whole strip.
    xn = X_N
    s.box(ACTIV, xn - 0.15, -0.15, xn + 0.15, 0.15)
    s.box(ACTIV, xn - 0.075, 0.15, xn + 0.075, Y_LWL - 0.15)
    s.box(ACTIV, xn - 0.15, Y_LWL - 0.15, xn + 0.15, Y_LWL + 0.15)
    s.box(ACTIV, xn - 0.075, Y_LWL + 0.15, xn + 0.075, h - 0.15)
    s.box(ACTIV, xn - 0.15, h - 0.15, xn + 0.15, h + 0.15)
    s.contact(xn, 0.0)
    s.contact(xn, Y_LWL)
    s.contact(xn, h)

    # PULL-UP
    # Source on GWL below the gate, drain on LWL above it, in a well shared by
    # both gates of the strip and by every row.
    p_left, p_right = X_P - 0.30, X_P + 0.30
    s.box(ACTIV, p_left, Y_SOURCE - 0.15, p_right, Y_LWL + 0.15)
    s.contact(X_P, Y_SOURCE)
    s.contact(X_P, Y_LWL)
    well_left = xn + 0.15 + 0.31
    s.box(NWELL, well_left, -0.31, STRIP - well_left, h + 0.31)
    implant_left = p_left - 0.30
    s.box(PSD, implant_left, Y_SOURCE - 0.15 - 0.18, STRIP - implant_left, Y_LWL + 0.15 + 0.18)

    # WELL TIE
    # On the VDD edge at the centre line, shared by the two gates and the two rows.
    s.box(ACTIV, CENTRE - 0.205, h - 0.15, CENTRE + 0.205, h + 0.15)
    s.contact(CENTRE, h)
    s.square(METAL1, CENTRE, h, 0.16)
    s.via(VIA1, CENTRE, h)
    s.square(METAL2, CENTRE, h, 0.19)
    s.via(VIA2, CENTRE, h)

    # GATES
    # GSB crosses the pull-down column and the pull-up in one straight line and
    # takes its contact under the select line at the group's edge.
    s.box(GATPOLY, X_GSB - 0.15, Y_GSB, p_right + 0.18, Y_GSB + GATE)
    s.box(GATPOLY, X_GSB - 0.15, Y_GSB + GATE / 2 - 0.15, X_GSB + 0.15, Y_GSB + GATE / 2 + 0.15)
    s.contact(X_GSB, Y_GSB + GATE / 2)
    s.box(GATPOLY, xn - 0.075 - 0.18, Y_GWLB, X_GWLB + 0.15, Y_GWLB + GATE)
    s.box(GATPOLY, X_GWLB - 0.15, Y_GWLB, X_GWLB + 0.15, Y_GWLB_CONT + 0.15)
    s.contact(X_GWLB, Y_GWLB_CONT)

    # METAL1
    s.box(METAL1, X_GSB - 0.105, 0.19, X_GSB + 0.105, 0.66)  # GSB
    s.box(METAL1, xn - 0.105, -0.22, xn + 0.105, 0.22)  # VSS
    s.box(METAL1, xn - 0.105, h - 0.22, xn + 0.105, h + 0.22)
    s.box(METAL1, xn - 0.13, Y_LWL - 0.08, X_P + 0.13, Y_LWL + 0.08)  # LWL
    s.box(METAL1, X_P - 0.145, Y_LWL - 0.08, X_P + 0.145, Y_LWL_VIA + 0.105)
    s.box(METAL1, X_P - 0.13, Y_SOURCE - 0.105, STRIP - X_P + 0.13, Y_SOURCE + 0.105)  # GWL
    s.box(METAL1, X_GWLB - 0.13, Y_GWLB_CONT - 0.08, X_GWLB_VIA + 0.15, Y_GWLB_VIA1 + 0.105)  # GWLB

    # VIAS AND UPPER METAL
    # VSS and the group select run the whole strip on Metal2, the local wordline
    # continues the cell's Metal3 track, and GWL and GWLB come down from Metal4.
    s.via(VIA1, X_GSB, Y_GSB + GATE / 2)
    s.box(METAL2, X_GSB - 0.10, 0.0, X_GSB + 0.10, h)
    s.via(VIA1, xn, 0.0)
    s.via(VIA1, xn, h)
    s.via(VIA2, xn, 0.0)
    s.box(METAL2, xn - 0.10, -0.145, xn + 0.10, h + 0.145)
    s.via(VIA1, X_P, Y_LWL_VIA)
    s.square(METAL2, X_P, Y_LWL_VIA, 0.19)
    s.via(VIA2, X_P, Y_LWL_VIA)
    s.box(METAL3, 0.0, Y_LWL_VIA - 0.10, X_P + 0.145, Y_LWL_VIA + 0.10)
    s.via(VIA1, CENTRE, Y_SOURCE)
    s.box(METAL2, CENTRE - 0.13, Y_SOURCE - 0.145, CENTRE + 0.13, Y_GWL + 0.145)
    s.via(VIA2, CENTRE, Y_GWL)
    s.square(METAL3, CENTRE, Y_GWL, 0.19)
    s.via(VIA3, CENTRE, Y_GWL)
    s.via(VIA1, X_GWLB_VIA, Y_GWLB_VIA1)
    s.box(METAL2, X_GWLB_VIA - 0.18, Y_GWLB_CONT - 0.08, X_GWLB_VIA + 0.18, Y_GWLB_LINE + 0.145)
    s.via(VIA2, X_GWLB_VIA, Y_GWLB_LINE)
    s.box(METAL3, X_GWLB_VIA - 0.25, Y_GWLB_LINE - 0.145, X_GWLB_VIA + 0.25, Y_GWLB_LINE + 0.145)
    s.via(VIA3, X_GWLB_VIA, Y_GWLB_LINE)
    s.box(METAL3, 0.0, -0.10, CENTRE, 0.10)
    s.box(METAL3, 0.0, h - 0.10, CENTRE, h + 0.10)
    return gate

