#!/usr/bin/env python3
"""Picture of a drawn block's layout."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# SKY130 drawing layers shown, with their colours
LAYERS = [
    ((64, 20), "nwell", 0x9a9a9a, 3),
    ((65, 20), "diff", 0x2e8b57, 0),
    ((66, 20), "poly", 0xd03030, 0),
    ((67, 20), "li1", 0x7b68ee, 5),
    ((68, 20), "met1", 0x1e90ff, 9),
    ((69, 20), "met2", 0xff8c00, 9),
    ((70, 20), "met3", 0xb8860b, 5),
    ((71, 20), "met4", 0x20b2aa, 5),
    ((89, 44), "capm", 0x8b008b, 5),
]


def main(gds, png, width=1600):
    print(f"plotting {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    layout = view.cellview(0).layout()

    # turn a tall block on its side, so that the picture is wide
    if layout.top_cell().dbbox().height() > layout.top_cell().dbbox().width():
        layout.top_cell().transform(db.Trans(db.Trans.R90))
    for (layer, datatype), name, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py BLOCK.gds OUT.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
