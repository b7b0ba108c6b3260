import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype, colour, dither pattern
LAYERS = [
    ("nwell", 64, 20, 0xC0C0C0, 1),
    ("diff", 65, 20, 0x00B000, 0),
    ("tap", 65, 44, 0x008000, 0),
    ("poly", 66, 20, 0xD00000, 0),
    ("li", 67, 20, 0x8080FF, 5),
    ("met1", 68, 20, 0x2060FF, 5),
    ("met2", 69, 20, 0xE040E0, 5),
    ("met3", 70, 20, 0x20C0C0, 5),
    ("capm", 89, 44, 0xFFA000, 3),
    ("met4", 71, 20, 0x806000, 9),
]


def main(gds, png):
    view = lay.LayoutView()
    index = view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    top = view.cellview(index).layout().top_cell()
    box = top.dbbox()
    scale = 900 / max(box.width(), box.height())
    width = int(box.width() * scale)
    height = int(box.height() * scale)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
