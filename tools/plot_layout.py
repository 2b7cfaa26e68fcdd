#!/usr/bin/env python3
"""Generates a picture of a GDS layout."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, lowest first: GDS layer, datatype, fill colour
LAYERS = [
    (64, 20, 0x8FBC8F), (65, 20, 0x2E8B57), (65, 44, 0x9ACD32), (66, 20, 0xD62728),
    (67, 20, 0x9467BD), (68, 20, 0x1F77B4), (69, 20, 0xFF7F0E), (70, 20, 0x17BECF), (71, 20, 0x8C564B),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500)
    args = parser.parse_args()

    # Load the layout
    if not os.path.exists(args.gds):
        sys.exit(f"plot_layout: {args.gds} not found")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.max_hier()
    layout = view.cellview(0).layout()
    box = view.cellview(0).cell.dbbox()
    print(f"plot_layout: {view.cellview(0).cell.name}, {box.width():.2f} x {box.height():.2f} um")

    # Show the drawn layers only
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Write the picture at the layout's aspect ratio
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png}, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
