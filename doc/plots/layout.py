# =============================================================================
# layout.py  PNG picture of a drawn block from its GDS
# =============================================================================
"""Draws a GDS that make layout builds as a PNG for the README, with the
kit's usual layer colours for wells, diffusion, poly and the metals."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, frame colour, dither pattern, drawing order
LAYERS = [
    ((64, 20), 0xd0e8d0, 0x60a060, 1),
    ((65, 20), 0x40c040, 0x208020, 0),
    ((65, 44), 0xc0a040, 0x806010, 0),
    ((66, 20), 0xe04040, 0xa01010, 0),
    ((67, 20), 0x9070e0, 0x5030a0, 2),
    ((68, 20), 0x4080ff, 0x2050c0, 2),
    ((69, 20), 0xe080e0, 0xa040a0, 3),
    ((70, 20), 0x40d0d0, 0x208080, 3),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(index).layout()
    for (layer, datatype), fill, frame, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = fill
        properties.frame_color = frame
        properties.dither_pattern = dither
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    view.save_image(png, 1000, 760)
    print(f"layout: {png} from {gds} ({layout.top_cell().name})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout.py BLOCK.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
