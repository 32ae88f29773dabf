#!/usr/bin/env python3
"""Generates the PNG of a drawn bank from its built GDS with KLayout: plot_bank.py GDS PNG."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, shown from the bottom up
LAYERS = [
    ((65, 20), 0x3fa33f, "diffusion"),
    ((65, 44), 0x8fd18f, "tap"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x9a6fd1, "local interconnect"),
    ((68, 20), 0x3c6fd8, "metal1"),
    ((69, 20), 0xd8a33c, "metal2"),
    ((70, 20), 0x2fb5b5, "metal3"),
    ((89, 44), 0xe05da0, "MIM"),
    ((71, 20), 0x8c8c8c, "metal4"),
    ((72, 20), 0xc9c23a, "metal5"),
]


def plot(gds, png, width):
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} does not exist: build the layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        raise ValueError(f"{gds} holds no cell")
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args()
    try:
        plot(options.gds, options.png, options.width)
    except (OSError, ValueError) as error:
        print(f"plot_bank: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
