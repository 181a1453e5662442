#!/usr/bin/env python3
# ==============================================================================
# plot.py - picture of a drawn layout for the datasheet
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, dither pattern (0 solid, 1 hollow, 5 sparse)
STYLE = [
    ((64, 20), 0xc8c8a0, 5),    # n-well
    ((65, 20), 0x3c9c3c, 0),    # diffusion
    ((65, 44), 0x6cbc6c, 0),    # taps
    ((66, 20), 0xd02020, 0),    # poly
    ((86, 20), 0xe0a0a0, 5),    # poly resistor implant
    ((67, 20), 0x8a5a2a, 5),    # local interconnect
    ((68, 20), 0x3050d0, 5),    # metal 1
    ((69, 20), 0xc040c0, 5),    # metal 2
    ((70, 20), 0x20a0a0, 5),    # metal 3
    ((89, 44), 0x606060, 5),    # MIM top plate
    ((71, 20), 0xd0a000, 1),    # metal 4
]
WIDTH, HEIGHT = 960, 640


def main(argv):
    if len(argv) != 3:
        print("usage: plot.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(argv[1], True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, dither in STYLE:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], WIDTH, HEIGHT)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
