#!/usr/bin/env python3
"""Picture of the routed logic"""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Metal layers of ASAP7 drawn (GDS layer, colour), lowest first
METALS = ((19, 0x1f77b4), (20, 0xd62728), (30, 0x2ca02c), (40, 0x9467bd), (50, 0xff7f0e), (60, 0x8c564b),
          (70, 0x17becf))
BOUNDARY = 100


def main():
    parser = argparse.ArgumentParser(description="Draw the routed rx_logic GDS into a PNG.")
    parser.add_argument("gds", help="6_final.gds of the flow")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
    arguments = parser.parse_args()
    if not Path(arguments.gds).is_file():
        sys.exit(f"layout_png: {arguments.gds} is missing, run make flow first")

    # Load the layout flat
    print(f"layout_png: drawing {arguments.gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(arguments.gds, False)
    view.clear_layers()
    view.max_hier()

    # Draw the metals and the outline
    for number, colour in METALS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/0"
        properties.fill_color = 0xff000000 | colour
        properties.frame_color = 0xff000000 | colour
        properties.dither_pattern = 2
        view.insert_layer(view.end_layers(), properties)
    outline = lay.LayerPropertiesNode()
    outline.source = f"{BOUNDARY}/0"
    outline.frame_color = 0xff000000
    outline.dither_pattern = 1
    view.insert_layer(view.end_layers(), outline)

    view.zoom_fit()
    view.save_image_with_options(arguments.png, arguments.size, arguments.size, 1, 1, 0, db.DBox(), False)
    print(f"layout_png: wrote {arguments.png} ({Path(arguments.png).stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    main()
