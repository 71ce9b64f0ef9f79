"""Draws the generated picture of a drawn cell (doc/CELL.png) from its GDS."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch),
# drawn bottom up with the upper metals see-through
LAYERS = [
    ((64, 20), 0xc8e6c9, 0),   # nwell
    ((65, 20), 0x43a047, 0),   # diffusion
    ((65, 44), 0x8d6e63, 0),   # tap
    ((66, 20), 0xe53935, 0),   # poly
    ((68, 20), 0x1e88e5, 0),   # metal1
    ((69, 20), 0xfb8c00, 0),   # metal2
    ((70, 20), 0x8e24aa, 0),   # metal3
    ((71, 20), 0x00897b, 0),   # metal4
]
WIDTH = 1600


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.width = 0
        node.transparent = layer >= 68
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = layout.top_cell().dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(WIDTH * (box.height() + 2) / (box.width() + 2))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_png.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
