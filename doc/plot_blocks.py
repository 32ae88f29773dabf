#!/usr/bin/env python3
"""Draws the datasheet's block diagram: plot_blocks.py PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402

ANALOG = "#dbe8f6"
TANK = "#f6e7c9"
DIGITAL = "#dcefd9"

# name: (centre x, centre y, width, height, colour, label)
BLOCKS = {
    "refbuf": (1.6, 5.0, 1.5, 0.7, ANALOG, "tvn_refbuf\nbuffer, pulses"),
    "inj": (3.9, 5.0, 1.3, 0.7, ANALOG, "tvn_inj\nswitch A, B"),
    "core": (6.0, 5.0, 1.4, 0.7, TANK, "tvn_core"),
    "coarse": (6.0, 6.2, 1.4, 0.6, TANK, "coarse bank\n(tap 10)"),
    "line": (8.2, 5.0, 1.6, 0.7, TANK, "tvn_line\nten cells, short"),
    "fine": (8.2, 6.2, 1.6, 0.6, TANK, "fine bank\n(tap 2)"),
    "bias": (3.9, 6.2, 1.3, 0.6, ANALOG, "tvn_bias"),
    "div2": (6.0, 3.6, 1.4, 0.7, ANALOG, "tvn_div2cml\n/2"),
    "outbuf": (8.2, 3.6, 1.6, 0.7, ANALOG, "tvn_outbuf"),
    "samptrim": (1.6, 3.6, 1.5, 0.7, ANALOG, "tvn_samptrim"),
    "bbpd": (3.9, 3.6, 1.3, 0.7, ANALOG, "tvn_bbpd"),
    "retime": (1.6, 2.2, 1.5, 0.7, ANALOG, "tvn_retime"),
    "tspc": (6.0, 2.2, 1.4, 0.7, ANALOG, "tvn_tspc2 x2,\n_slow x3"),
    "logic": (3.9, 0.8, 5.0, 0.7, DIGITAL, "tvn_logic: sequencer, search, tracking, monitor, SPI registers"),
}

# from, to, label, where the label sits (fraction along the line)
LINKS = [
    ("refbuf", "inj", "inj_pulse", 0.5),
    ("inj", "core", "", 0.5),
    ("core", "line", "tank", 0.5),
    ("core", "coarse", "", 0.5),
    ("line", "fine", "", 0.5),
    ("bias", "core", "", 0.5),
    ("core", "div2", "", 0.5),
    ("div2", "outbuf", "", 0.5),
    ("div2", "bbpd", "div2", 0.5),
    ("refbuf", "samptrim", "ref_buf", 0.5),
    ("samptrim", "bbpd", "samp_clk", 0.5),
    ("samptrim", "retime", "", 0.5),
    ("retime", "tspc", "sync", 0.2),
    ("div2", "tspc", "", 0.5),
    ("tspc", "logic", "clk_log", 0.5),
    ("bbpd", "logic", "early", 0.7),
]


def edge_point(block, towards):
    """Point on the edge of a block's box on the way to another point."""
    x, y, width, height = BLOCKS[block][:4]
    dx, dy = towards[0] - x, towards[1] - y
    scale = min(width / 2 / abs(dx) if dx else float("inf"), height / 2 / abs(dy) if dy else float("inf"))
    return x + dx * scale, y + dy * scale


def draw(png):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, (x, y, width, height, colour, label) in BLOCKS.items():
        axes.add_patch(FancyBboxPatch((x - width / 2, y - height / 2), width, height,
                                      boxstyle="round,pad=0.02,rounding_size=0.08", facecolor=colour,
                                      edgecolor="0.3", linewidth=0.8))
        axes.text(x, y, label, ha="center", va="center", fontsize=7)
    for start, end, label, share in LINKS:
        a = edge_point(start, BLOCKS[end][:2])
        b = edge_point(end, BLOCKS[start][:2])
        axes.annotate("", xy=b, xytext=a, arrowprops={"arrowstyle": "->", "color": "0.25", "linewidth": 0.8})
        if label:
            x, y = a[0] + (b[0] - a[0]) * share, a[1] + (b[1] - a[1]) * share
            if abs(b[0] - a[0]) < 0.1:
                axes.text(x + 0.06, y, label, fontsize=6, ha="left", va="center", color="0.2")
            else:
                axes.text(x, y + 0.08, label, fontsize=6, ha="center", va="bottom", color="0.2")

    # ports and the code buses, which run outside the boxes
    axes.annotate("", xy=edge_point("refbuf", (-0.2, 5.0)), xytext=(0.0, 5.0),
                  arrowprops={"arrowstyle": "->", "linewidth": 0.8})
    axes.text(0.0, 5.1, "ref_in", fontsize=7, ha="left", va="bottom")
    axes.annotate("", xy=(10.3, 3.6), xytext=edge_point("outbuf", (11, 3.6)),
                  arrowprops={"arrowstyle": "->", "linewidth": 0.8})
    axes.text(10.3, 3.7, "clk_out\n4 GHz, 30 fF", fontsize=7, ha="right", va="bottom")
    axes.annotate("", xy=(10.3, 0.6), xytext=(6.4, 0.6), arrowprops={"arrowstyle": "->", "linewidth": 0.8})
    axes.text(10.3, 0.65, "SPI, lock, fail", fontsize=7, ha="right", va="bottom")
    bus = {"color": "C3", "linewidth": 0.8}
    arrow = {"arrowstyle": "->", "color": "C3", "linewidth": 0.8}
    axes.plot([6.4, 9.6, 9.6, 6.0], [1.0, 1.0, 6.9, 6.9], **bus)
    for x in (6.0, 8.2):
        axes.annotate("", xy=(x, 6.5), xytext=(x, 6.9), arrowprops=arrow)
    axes.text(9.65, 1.9, "coarse[4:0]\nfine[5:0]", fontsize=6, color="C3", va="center")
    axes.plot([1.4, 0.4, 0.4], [0.8, 0.8, 4.75], **bus)
    axes.annotate("", xy=(0.85, 4.75), xytext=(0.4, 4.75), arrowprops=arrow)
    axes.annotate("", xy=(0.85, 3.6), xytext=(0.4, 3.6), arrowprops=arrow)
    axes.text(0.45, 3.1, "trim[7:0]", fontsize=6, color="C3", va="center")
    axes.text(0.45, 4.25, "inj_en\ninj_boost", fontsize=6, color="C3", va="center")
    axes.set_xlim(-0.1, 10.4)
    axes.set_ylim(0.2, 7.1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png", type=Path)
    options = parser.parse_args()
    try:
        draw(options.png)
    except OSError as error:
        print(f"plot_blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
