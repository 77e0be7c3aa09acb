"""Writes a PNG of the bgr_core layout (run with $PYTHON_EXE, which has the klayout module)."""
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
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
view.save_image(png, 1200, 620)
