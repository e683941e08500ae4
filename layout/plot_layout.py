#------------------------------------------------------------------------------
# plot_layout.py  Writes a small PNG picture of a GDS layout
#------------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# ==============================================================================
# Palette
# ==============================================================================
# SKY130 GDS layer, datatype, name, fill colour, dither pattern, drawn bottom up
PALETTE = [
    (64, 20, "nwell",  0x8fa8c8, 5),
    (65, 20, "diff",   0x38a048, 0),
    (65, 44, "tap",    0x2a7a36, 0),
    (66, 20, "poly",   0xd03030, 0),
    (67, 20, "li",     0xa070d0, 9),
    (68, 20, "met1",   0x3070f0, 9),
    (69, 20, "met2",   0xe08020, 9),
    (70, 20, "met3",   0x20b0b0, 9),
    (89, 44, "capm",   0xe8d040, 5),
    (71, 20, "met4",   0xc04090, 9),
    (72, 20, "met5",   0x808000, 9),
    (68, 44, "via1",   0x404040, 0),
    (69, 44, "via2",   0x404040, 0),
]

# Legend text goes on a layer that no kit uses
LEGEND_LAYER = (1000, 0)

WIDTH      = 800
HEIGHT     = 600
MIN_HEIGHT = 240


def plot(gds_path, png_path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")

    cell_view = view.load_layout(gds_path, True)
    layout = view.cellview(cell_view).layout()
    top = view.cellview(cell_view).cell
    view.clear_layers()

    # Legend below the drawing, in memory only. A layer is listed only where
    # the layout uses it. A tall, narrow cell gets a legend wider than itself.
    used = [entry for entry in PALETTE if layout.find_layer(entry[0], entry[1]) is not None]
    frame = top.dbbox()
    pitch = max(frame.width(), frame.height()) / max(len(used), 1)
    size = pitch * 0.12
    y = frame.bottom - 3 * size
    text_layer = layout.layer(*LEGEND_LAYER)
    for index, (layer, datatype, name, _, _) in enumerate(used):
        x = frame.left + index * pitch
        top.shapes(layout.find_layer(layer, datatype)).insert(db.DBox(x, y, x + size, y + size))
        top.shapes(text_layer).insert(db.DText(name, x + 1.3 * size, y + size / 2))

    # Layers
    for layer, datatype, name, colour, dither in used:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{cell_view + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    legend = lay.LayerPropertiesNode()
    legend.source = f"{LEGEND_LAYER[0]}/{LEGEND_LAYER[1]}@{cell_view + 1}"
    legend.name = "legend"
    view.insert_layer(view.end_layers(), legend)

    # Whole top cell, all levels
    view.max_hier()
    # A long, low cell gets a low picture, so that the legend's text, whose
    # size is fixed in pixels, stays clear of the drawing
    view.zoom_fit()
    drawn = frame.height() + 5 * size
    height = int(min(HEIGHT, max(MIN_HEIGHT, 1.15 * WIDTH * drawn / frame.width())))
    view.save_image_with_options(png_path, WIDTH, height, 0, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    plot(sys.argv[1], sys.argv[2])
