"""A PNG of the routed logic from the flow's final GDS, drawn with KLayout."""

import sys
from pathlib import Path

import klayout.lay as lay

# asap7 GDS layer, colour; the cells' own M1 is left out so that the routing shows
LAYERS = [
    ("100/0", 0x606060),
    ("20/0", 0x3f7fff),
    ("30/0", 0xff5050),
    ("40/0", 0x40c040),
    ("50/0", 0xffc000),
    ("60/0", 0xc060ff),
]


def main(gds, png, width=640):
    if not Path(gds).is_file():
        sys.exit(f"plot: no final GDS at {gds}; run make flow first")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for source, colour in LAYERS:
        layer = lay.LayerProperties()
        layer.source = f"{source}@1"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        view.insert_layer(view.end_layers(), layer)

    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    print(f"plot: {png}, {Path(png).stat().st_size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_routed.py FINAL_GDS PNG")
    main(sys.argv[1], sys.argv[2])
