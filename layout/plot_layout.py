# ----------------------------------------------------------------------------
# plot_layout.py  picture of a drawn layout
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS    = "build/gds/ramp_core.gds"
PNG    = "doc/ramp_core_layout.png"
WIDTH  = 1200
HEIGHT = 640

# a cell taller than wide, such as one comparator column, is drawn upright
TALL   = 1600

# layer, fill colour, dither pattern
STYLE = [
    ((64, 20),  0x9ec5e8, 1),
    ((65, 20),  0x3c9a3c, 0),
    ((65, 44),  0x2b6e2b, 0),
    ((66, 20),  0xd03030, 0),
    ((68, 20),  0x3060d0, 5),
    ((69, 20),  0xc050c0, 5),
    ((70, 20),  0x40b0b0, 9),
    ((89, 44),  0xe0a030, 2),
    ((71, 20),  0x2040c0, 0),
    ((72, 20),  0xe06060, 0),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour, dither in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = 0xff000000 | colour
        properties.frame_color = 0xff000000 | colour
        properties.dither_pattern = dither
        properties.width = 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width, height = WIDTH, HEIGHT
    if box.height() > box.width():
        width, height = round(TALL * box.width() / box.height()) + 40, TALL
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"generated {png} from {gds}: {box.width():.1f} x {box.height():.1f} um, "
          f"{os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
