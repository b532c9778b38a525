#!/usr/bin/env python3
"""Small PNG of a drawn block from its GDS."""
import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# layer, datatype, colour: the wells, diffusion, poly and the four metals the blocks use
LAYERS = [(64, 20, 0x9999ff), (65, 20, 0x33cc33), (66, 20, 0xff3333), (67, 20, 0xcc66ff),
          (68, 20, 0x3366ff), (69, 20, 0xff66cc), (70, 20, 0x66cccc), (71, 20, 0xffcc33),
          (89, 44, 0x996633)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=400)
    options = parser.parse_args(argv)
    if not Path(options.gds).is_file():
        print(f"plot_layout: no such file {options.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(options.gds, 0)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(options.png, options.width, options.height)
    print(f"plot_layout: wrote {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
