#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py   layout picture of one drawn cell
# ---------------------------------------------------------------------------
"""Usage: layout_png.py GDS CELL PNG [WIDTH]

Needs the klayout module ($PYTHON_EXE) and the kit's layer properties under
$PDK_ROOT. The height follows the cell's aspect ratio; a cell taller than
wide is drawn turned 90 degrees counter-clockwise.
"""

import os
import sys
import tempfile

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# layers drawn; markers and implants would hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0),
         (31, 0), (14, 0), (44, 0), (8, 25), (10, 25), (30, 25),
         (36, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0),
         (129, 0), (133, 0), (134, 0)}


def fail(message):
    sys.stderr.write(f"layout_png.py: {message}\n")
    sys.exit(1)


def main(argv):
    if len(argv) not in (4, 5):
        fail(__doc__.strip().splitlines()[0])
    gds, cell, png = argv[1:4]
    try:
        width = int(argv[4]) if len(argv) == 5 else 800
    except ValueError:
        fail(f"width '{argv[4]}' is not a whole number of pixels")
    if not 100 <= width <= 4000:
        fail(f"width {width} is outside 100 to 4000 pixels")
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        fail(f"no layout in '{gds}'")
    root = os.environ.get("PDK_ROOT", "")
    properties = os.path.join(root, LAYER_PROPERTIES)
    if not root or not os.path.isfile(properties):
        fail(f"no layer properties at '{properties}'; is PDK_ROOT set?")

    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        fail("the klayout module is missing; run this with $PYTHON_EXE")

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"'{gds}' cannot be read: {error}")
    if not layout.has_cell(cell):
        fail(f"'{gds}' has no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"cell {cell} in '{gds}' is empty")

    # Work on the named cell alone, so other top cells stay out of view.
    for other in [one for one in layout.top_cells() if one.name != cell]:
        other.prune_cell()

    # A tall cell is turned a quarter left, so the picture is landscape.
    if box.height() > box.width():
        layout.cell(cell).transform(db.Trans(db.Trans.R90))
        box = layout.cell(cell).dbbox()
    view = lay.LayoutView()
    with tempfile.TemporaryDirectory() as folder:
        saved = os.path.join(folder, f"{cell}.gds")
        layout.write(saved)
        view.load_layout(saved, False)
    view.load_layer_props(properties)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    height = max(100, round(width * box.height() / box.width()))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"KLayout wrote no picture to '{png}'")


if __name__ == "__main__":
    main(sys.argv)
