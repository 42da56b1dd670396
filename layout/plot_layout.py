"""Draw the gain_core GDS as a PNG: python3 layout/plot_layout.py GDS PNG (KLayout's Python)."""
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    (64, 20): ("nwell", 0xc0c0c0),
    (65, 20): ("diff", 0x30a030),
    (66, 20): ("poly", 0xd03030),
    (68, 20): ("met1", 0x3060e0),
    (69, 20): ("met2", 0xd040d0),
    (70, 20): ("met3", 0x20b0b0),
    (89, 44): ("capm", 0xe0a020),
    (71, 20): ("met4", 0x606060),
}


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (number, datatype), (name, color) in LAYERS.items():
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/{datatype}@1"
        layer.name = name
        layer.fill_color = color
        layer.frame_color = color
        layer.dither_pattern = 0 if name in ("diff", "capm") else 5
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
