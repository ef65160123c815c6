import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Generates doc/bitcell.png and doc/array16.png from build/gds/bitcell.gds and build/gds/array16.gds:
#   $PYTHON_EXE doc/plot_layout.py [GDS PNG ...]
ROOT = Path(__file__).resolve().parents[1]
PLOTS = [("build/gds/bitcell.gds", "doc/bitcell.png"), ("build/gds/array16.gds", "doc/array16.png")]
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = ["NWell.drawing", "pSD.drawing", "Activ.drawing", "GatPoly.drawing", "Cont.drawing",
         "Metal1.drawing", "Metal1.text", "Via1.drawing", "Metal2.drawing", "Metal2.text"]
WIDTH = 900
LARGEST_KB = 150


def scale_length(span):
    """Round length (1, 2 or 5 times a power of ten) near a fifth of the span, in um."""
    decade = 10 ** math.floor(math.log10(span / 5))
    return min((1, 2, 5, 10), key=lambda step: abs(step * decade - span / 5)) * decade


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.1")
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        properties.visible = properties.name in SHOWN
        if properties.name.endswith(".text"):
            properties.source = properties.source + " #0..1"  # the top cell's labels only
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()

    # SCALE BAR below the cell
    bounds = view.cellview(0).cell.dbbox()
    length = scale_length(bounds.width())
    below = bounds.bottom - 0.08 * bounds.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(bounds.left, below)
    ruler.p2 = db.DPoint(bounds.left + length, below)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)

    frame = bounds.enlarged(0.05 * bounds.width(), 0.15 * bounds.height())
    height = round(WIDTH * frame.height() / frame.width())
    view.save_image_with_options(str(png), WIDTH, height, 0, 1, 0, frame, False)


def main():
    pairs = list(zip(sys.argv[1::2], sys.argv[2::2])) or [(ROOT / gds, ROOT / png) for gds, png in PLOTS]
    for gds, png in pairs:
        if not Path(gds).is_file():
            sys.exit(f"no such file: {gds}")
        plot(gds, png)
        size = Path(png).stat().st_size // 1024
        print(f"{png}: {size} kB")
        if size > LARGEST_KB:
            sys.exit(f"{png} is {size} kB, above {LARGEST_KB} kB: plot it narrower")


if __name__ == "__main__":
    main()
