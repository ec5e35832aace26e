#!/usr/bin/env python3
"""PNG of a routed GDS, its chosen metal layers each in a fixed colour."""

import argparse
import sys

import klayout.lay as lay

# M1 to M5 in turn
PALETTE = (0x4060ff, 0xff4040, 0x40c040, 0xffa020, 0xc060ff)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("layers", help="KLayout layer properties (.lyp)")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=640)
    parser.add_argument("--metals", type=int, nargs="+", default=[19, 20, 30, 40, 50],
                        help="GDS layer numbers to show, datatype 0")
    args = parser.parse_args(argv)
    if len(args.metals) > len(PALETTE):
        parser.error(f"at most {len(PALETTE)} layers, one a colour")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    colours = dict(zip(args.metals, PALETTE))
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        shown = node.source_datatype == 0 and node.source_layer in colours
        node.visible = shown
        if shown:
            node.fill_color = node.frame_color = colours[node.source_layer]
            node.dither_pattern = 1
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.save_image(args.png, args.size, args.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
