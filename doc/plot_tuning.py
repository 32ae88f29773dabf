#!/usr/bin/env python3
"""Draws the tuning curves from the osc bench's osc_codes.csv: plot_tuning.py CORNER=RUN... PNG."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["coarse", "fine", "frequency_hz", "swing_v", "core_a"]
BAND_GHZ = (3.92, 4.08)
FINE_SWEEPS = (1, 16, 30)


def read_codes(path):
    """{(coarse, fine): frequency in Hz} from an osc_codes.csv, or the one in the osc bench's folder given."""
    path = Path(path)
    if path.is_dir():
        path = path / "osc_codes.csv"
    if not path.is_file():
        raise ValueError(f"no osc_codes.csv at {path}")
    codes = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise ValueError(f"{path} does not start with {','.join(HEADER)}")
        for number, line in enumerate(reader, start=2):
            try:
                coarse, fine, frequency = int(line[0]), int(line[1]), float(line[2])
            except (IndexError, ValueError) as error:
                raise ValueError(f"{path}:{number}: unreadable line {line}") from error
            codes[(coarse, fine)] = frequency
    missing = [code for code in [(coarse, 0) for coarse in range(32)] + [(coarse, 63) for coarse in FINE_SWEEPS]
               if code not in codes]
    if missing:
        raise ValueError(f"{path} lacks codes {missing[:4]}")
    return codes


def coarse_curve(codes):
    coarse = list(range(32))
    return coarse, [codes[(code, 0)] / 1e9 for code in coarse]


def fine_curve(codes, coarse):
    """Fine codes and their offset from fine 0 in MHz, at one coarse code."""
    fine = [code for code in range(64) if (coarse, code) in codes]
    return fine, [(codes[(coarse, code)] - codes[(coarse, 0)]) / 1e6 for code in fine]


def plot(runs, png, title=""):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.axhspan(*BAND_GHZ, color="0.88", label="3.92 to 4.08 GHz")
    styles = ["-", "--", ":"]
    for (corner, codes), colour in zip(runs, ["C0", "C3", "C2", "C1", "C4"]):
        left.plot(*coarse_curve(codes), color=colour, marker=".", markersize=3, label=corner)
        for coarse, style in zip(FINE_SWEEPS, styles):
            right.plot(*fine_curve(codes, coarse), color=colour, linestyle=style)
    for coarse, style in zip(FINE_SWEEPS, styles):
        right.plot([], [], color="0.3", linestyle=style, label=f"coarse {coarse}")
    left.set_xlabel("coarse code (fine 0)")
    left.set_ylabel("frequency (GHz)")
    left.legend(fontsize=7)
    right.set_xlabel("fine code")
    right.set_ylabel("change from fine 0 (MHz)")
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=PATH, PATH an osc bench folder or its osc_codes.csv")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    options = parser.parse_args()
    try:
        runs = []
        for run in options.runs:
            corner, _, path = run.partition("=")
            if not corner or not path:
                raise ValueError(f"{run!r} is not CORNER=PATH")
            runs.append((corner, read_codes(path)))
        plot(runs, options.png, options.title)
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
