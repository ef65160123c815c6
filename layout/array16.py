import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitcell  # noqa: E402
import wl_gate  # noqa: E402

ROWS = 16
COLUMNS = 16
GROUP = 4  # columns a local wordline opens
INSTANCE_NAME = 61  # GDS property that Magic reads as the instance name

# GROUPS AND STRIPS (um)
# [group 0][strip][group 1][group 2][strip][group 3]. Groups 1 and 2 meet at a
# gap that cuts the cells' Metal3 wordline into two local wordlines.
W, H = bitcell.WIDTH, bitcell.HEIGHT
S = wl_gate.STRIP
GAP = 0.21
STRIPS = (GROUP * W, 3 * GROUP * W + S + GAP)  # left edges
WIDTH = COLUMNS * W + 2 * S + GAP


def column_left(column):
    return column * W + (S if column >= GROUP else 0) + (GAP if column >= 2 * GROUP else 0) + (S if column >= 3 * GROUP else 0)


def row_trans(row, x, mirrored):
    # Odd rows mirror about the row edge, odd columns and right-hand gates about the column edge.
    y = (row + row % 2) * H
    if row % 2 and mirrored:
        return db.DTrans(db.DTrans.R180, db.DVector(x, y))
    if row % 2:
        return db.DTrans(db.DTrans.M0, db.DVector(x, y))
    if mirrored:
        return db.DTrans(db.DTrans.M90, db.DVector(x, y))
    return db.DTrans(db.DVector(x, y))


def row_y(row, y):
    return row * H + y if row % 2 == 0 else (row + 1) * H - y


def pin(layout, top, metal_pin, text_layer, name, box):
    top.shapes(layout.layer(*metal_pin)).insert(db.DBox(*box))
    left, bottom, right, top_edge = box
    centre = db.DVector((left + right) / 2, (bottom + top_edge) / 2)
    top.shapes(layout.layer(*text_layer)).insert(db.DText(name, db.DTrans(centre)))


def draw(layout):
    cell = bitcell.draw(layout)
    gate = wl_gate.draw(layout)
    top = layout.create_cell("array16")

    # CELLS AND LOCAL GATES
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = column_left(column) + (W if column % 2 else 0)
            instance = top.insert(db.DCellInstArray(cell.cell_index(), row_trans(row, x, column % 2)))
            instance.set_property(INSTANCE_NAME, f"XR{row}C{column}")
        for group in range(COLUMNS // GROUP):
            left = STRIPS[group // 2]
            x = left + S if group % 2 else left
            instance = top.insert(db.DCellInstArray(gate.cell_index(), row_trans(row, x, group % 2)))
            instance.set_property(INSTANCE_NAME, f"XL{row}G{group}")

    # RAILS ACROSS THE GAP
    gap_left = column_left(2 * GROUP) - GAP
    for edge in range(ROWS + 1):
        top.shapes(layout.layer(*bitcell.METAL3)).insert(db.DBox(gap_left, edge * H - 0.1, gap_left + GAP, edge * H + 0.1))

    # GLOBAL WORDLINES
    # GWL and GWLB run the whole row on Metal4, above the cells' own metal.
    metal4 = layout.layer(*wl_gate.METAL4)
    half = wl_gate.LINE / 2
    for row in range(ROWS):
        for y in (wl_gate.Y_GWL, wl_gate.Y_GWLB_LINE):
            centre = row_y(row, y)
            top.shapes(metal4).insert(db.DBox(0.0, centre - half, WIDTH, centre + half))

    # PORTS
    # Bitlines and group selects are labelled at the bottom edge, global
    # wordlines and supplies at the left.
    strip = bitcell.X_STRIP
    for column in range(COLUMNS):
        left = column_left(column)
        bl, blb = (left + strip, left + W - strip) if column % 2 == 0 else (left + W - strip, left + strip)
        pin(layout, top, bitcell.METAL2_PIN, bitcell.METAL2_TEXT, f"BL{column}", (bl - 0.1, 0.0, bl + 0.1, 0.3))
        pin(layout, top, bitcell.METAL2_PIN, bitcell.METAL2_TEXT, f"BLB{column}", (blb - 0.1, 0.0, blb + 0.1, 0.3))
    for group in range(COLUMNS // GROUP):
        left = STRIPS[group // 2]
        x = left + S - wl_gate.X_GSB if group % 2 else left + wl_gate.X_GSB
        pin(layout, top, bitcell.METAL2_PIN, bitcell.METAL2_TEXT, f"GSB{group}", (x - 0.1, 0.0, x + 0.1, 0.3))
    for row in range(ROWS):
        for name, y in ((f"GWL{row}", wl_gate.Y_GWL), (f"GWLB{row}", wl_gate.Y_GWLB_LINE)):
            centre = row_y(row, y)
            pin(layout, top, wl_gate.METAL4_PIN, wl_gate.METAL4_TEXT, name, (0.0, centre - half, 0.4, centre + half))
    pin(layout, top, bitcell.METAL3_PIN, bitcell.METAL3_TEXT, "VSS", (0.0, -0.1, 0.4, 0.1))
    pin(layout, top, bitcell.METAL3_PIN, bitcell.METAL3_TEXT, "VDD", (0.0, H - 0.1, 0.4, H + 0.1))
    return top


if __name__ == "__main__":
    bitcell.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/array16.gds", draw)
