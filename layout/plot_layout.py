"""Writes a PNG of one or more drawn blocks, side by side (run with $PYTHON_EXE, which has the klayout module).

Usage: plot_layout.py OUT.png BLOCK.gds [BLOCK.gds ...]
"""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

png, sources = sys.argv[1], sys.argv[2:]
if not sources:
    sys.exit("usage: plot_layout.py OUT.png BLOCK.gds [BLOCK.gds ...]")

# every block's top cell placed in rows left to right, bottoms aligned, with its name below;
# a row ends once it is as wide as ROW_UM
ROW_UM = 480.0
merged = db.Layout()
merged.dbu = 0.005
top = merged.create_cell("blocks")
names = merged.layer(235, 0)
x, y, row_height = 0.0, 0.0, 0.0
for source in sources:
    block = db.Layout()
    block.read(source)
    cell = block.top_cell()
    target = merged.create_cell(cell.name)
    target.copy_tree(cell)
    box = target.dbbox()
    if x > 0 and x + box.width() > ROW_UM:
        x, y, row_height = 0.0, y - row_height - 30, 0.0
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, y - box.height() - box.bottom)))
    top.shapes(names).insert(db.DText(cell.name, db.DTrans(x + box.width() / 2, y - box.height() - 8)))
    row_height = max(row_height, box.height())
    x += box.width() + 20
with tempfile.TemporaryDirectory() as folder:
    combined = os.path.join(folder, "blocks.gds")
    merged.write(combined)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "6")
    view.load_layout(combined, True)
    view.max_hier()

    # the layers that show the devices and their wiring, lowest first
    layers = [
        ((64, 20), "nwell", "#9cc3e6", 8),
        ((65, 20), "diff", "#7fbf7f", 0),
        ((65, 44), "tap", "#5f9f5f", 0),
        ((66, 20), "poly", "#d9534f", 0),
        ((67, 20), "li", "#8e6fb5", 5),
        ((68, 20), "met1", "#3f6fbf", 5),
        ((69, 20), "met2", "#d98c3f", 5),
        ((70, 20), "met3", "#b5b53f", 5),
        ((89, 44), "capm", "#7f7f7f", 9),
        ((71, 20), "met4", "#3fb5b5", 5),
        ((235, 0), "names", "#000000", 0),
    ]
    view.clear_layers()
    for (layer, datatype), name, colour, pattern in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    width = 1200 if len(sources) == 1 else 1600
    extent = top.dbbox()
    height = max(300, int(width * extent.height() / extent.width() * 1.1))
    view.save_image(png, width, height)
