"""Picture of the converter layout, generated from the GDS.

Run with $PYTHON_EXE: layout/render.py IN.gds OUT.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, purpose, colour, dither pattern (0 solid, 1 hollow, 5 and 9 hatched)
LAYERS = [
    (31, 0, 0x9ccc65, 1),
    (1, 0, 0x2e7d32, 0),
    (5, 0, 0xd32f2f, 0),
    (128, 0, 0x8d6e63, 0),
    (8, 0, 0x1e88e5, 5),
    (10, 0, 0x8e24aa, 9),
    (30, 0, 0xfb8c00, 5),
    (67, 0, 0x546e7a, 1),
    (126, 0, 0x37474f, 9),
]


def render(gds, png, width=480):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for layer, purpose, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{purpose}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py IN.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
