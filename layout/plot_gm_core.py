#!/usr/bin/env python3
# ============================================================================
# plot_gm_core.py   PNG of the drawn core for the datasheet
# ============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, dither pattern (0 solid, 1 hollow, others hatched)
STYLE = [
    ((64, 20), 0xd0e8d0, 0),     # nwell
    ((65, 20), 0x2e8b57, 0),     # diffusion
    ((65, 44), 0x8fbc8f, 0),     # tap
    ((66, 20), 0xc03030, 0),     # poly
    ((86, 20), 0xe0a000, 9),     # poly resistor marker
    ((68, 20), 0x3050d0, 0),     # metal 1
    ((69, 20), 0xb040c0, 5),     # metal 2
    ((70, 20), 0x00a0a0, 9),     # metal 3
]
WIDTH = 1800


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, pattern in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 20
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_gm_core.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
