import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitcell  # noqa: E402

ROWS = 16
COLUMNS = 16
INSTANCE_NAME = 61  # GDS property that Magic reads as the instance name


def place(row, column):
    # Odd rows mirror about the row edge, odd columns about the column edge.
    x = (column + column % 2) * bitcell.WIDTH
    y = (row + row % 2) * bitcell.HEIGHT
    if row % 2 and column % 2:
        return db.DTrans(db.DTrans.R180, db.DVector(x, y))
    if row % 2:
        return db.DTrans(db.DTrans.M0, db.DVector(x, y))
    if column % 2:
        return db.DTrans(db.DTrans.M90, db.DVector(x, y))
    return db.DTrans(db.DVector(x, y))


def pin(layout, top, metal_pin, text_layer, name, box):
    top.shapes(layout.layer(*metal_pin)).insert(db.DBox(*box))
    left, bottom, right, top_edge = box
    centre = db.DVector((left + right) / 2, (bottom + top_edge) / 2)
    top.shapes(layout.layer(*text_layer)).insert(db.DText(name, db.DTrans(centre)))


def draw(layout):
    cell = bitcell.draw(layout)
    top = layout.create_cell("array16")
    for row in range(ROWS):
        for column in range(COLUMNS):
            instance = top.insert(db.DCellInstArray(cell.cell_index(), place(row, column)))
            instance.set_property(INSTANCE_NAME, f"XR{row}C{column}")

    # PORTS
    # Bitlines are labelled at the bottom edge, wordlines and supplies at the left.
    width, height = bitcell.WIDTH, bitcell.HEIGHT
    strip = bitcell.X_STRIP
    for column in range(COLUMNS):
        left = column * width
        bl, blb = (left + strip, left + width - strip) if column % 2 == 0 else (left + width - strip, left + strip)
        pin(layout, top, bitcell.METAL2_PIN, bitcell.METAL2_TEXT, f"BL{column}", (bl - 0.1, 0.0, bl + 0.1, 0.3))
        pin(layout, top, bitcell.METAL2_PIN, bitcell.METAL2_TEXT, f"BLB{column}", (blb - 0.1, 0.0, blb + 0.1, 0.3))
    for row in range(ROWS):
        wordline = row * height + 0.925 if row % 2 == 0 else (row + 1) * height - 0.925
        pin(layout, top, bitcell.METAL3_PIN, bitcell.METAL3_TEXT, f"WL{row}", (0.0, wordline - 0.1, 0.4, wordline + 0.1))
    pin(layout, top, bitcell.METAL3_PIN, bitcell.METAL3_TEXT, "VSS", (0.0, -0.1, 0.4, 0.1))
    pin(layout, top, bitcell.METAL3_PIN, bitcell.METAL3_TEXT, "VDD", (0.0, height - 0.1, 0.4, height + 0.1))
    return top


if __name__ == "__main__":
    bitcell.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/array16.gds", draw)
