"""Renders build/layout/leoci_frontend.gds as doc/frontend_layout.png; this script generated that picture."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern
LAYERS = [
    ((1, 0), 0x2e8b57, 0),     # Activ
    ((5, 0), 0xc03030, 0),     # GatPoly
    ((8, 0), 0x3060c0, 5),     # Metal1
    ((10, 0), 0xd0a000, 5),    # Metal2
    ((30, 0), 0x40a0a0, 5),    # Metal3
    ((50, 0), 0x8050c0, 5),    # Metal4
    ((67, 0), 0x909090, 5),    # Metal5
    ((36, 0), 0xe07020, 1),    # MIM
    ((126, 0), 0x6b8e23, 9),   # TopMetal1
    ((134, 0), 0xa0522d, 9),   # TopMetal2
]


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    width = 1200
    view.save_image(target, width, int(width * box.height() / box.width()) + 40)


if __name__ == "__main__":
    main(*sys.argv[1:3])
